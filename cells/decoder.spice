* Row decoder
* Two predecoders, a row driver for each row, and the dummy row's driver, which every enable
* fires.
.subckt decoder AL3 AL2 AL1 AL0 RWLEN WWLEN FBEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15
+ WWLD RWLD FBD VDD VSS
XPH AL3 AL2 ph0 ph1 ph2 ph3 VDD VSS predec
XPL AL1 AL0 pl0 pl1 pl2 pl3 VDD VSS predec
XR0 ph0 pl0 RWLEN WWLEN FBEN WWL0 RWL0 FB0 VDD VSS rowdrv
XR1 ph0 pl1 RWLEN WWLEN FBEN WWL1 RWL1 FB1 VDD VSS rowdrv
XR2 ph0 pl2 RWLEN WWLEN FBEN WWL2 RWL2 FB2 VDD VSS rowdrv
XR3 ph0 pl3 RWLEN WWLEN FBEN WWL3 RWL3 FB3 VDD VSS rowdrv
XR4 ph1 pl0 RWLEN WWLEN FBEN WWL4 RWL4 FB4 VDD VSS rowdrv
XR5 ph1 pl1 RWLEN WWLEN FBEN WWL5 RWL5 FB5 VDD VSS rowdrv
XR6 ph1 pl2 RWLEN WWLEN FBEN WWL6 RWL6 FB6 VDD VSS rowdrv
XR7 ph1 pl3 RWLEN WWLEN FBEN WWL7 RWL7 FB7 VDD VSS rowdrv
XR8 ph2 pl0 RWLEN WWLEN FBEN WWL8 RWL8 FB8 VDD VSS rowdrv
XR9 ph2 pl1 RWLEN WWLEN FBEN WWL9 RWL9 FB9 VDD VSS rowdrv
XR10 ph2 pl2 RWLEN WWLEN FBEN WWL10 RWL10 FB10 VDD VSS rowdrv
XR11 ph2 pl3 RWLEN WWLEN FBEN WWL11 RWL11 FB11 VDD VSS rowdrv
XR12 ph3 pl0 RWLEN WWLEN FBEN WWL12 RWL12 FB12 VDD VSS rowdrv
XR13 ph3 pl1 RWLEN WWLEN FBEN WWL13 RWL13 FB13 VDD VSS rowdrv
XR14 ph3 pl2 RWLEN WWLEN FBEN WWL14 RWL14 FB14 VDD VSS rowdrv
XR15 ph3 pl3 RWLEN WWLEN FBEN WWL15 RWL15 FB15 VDD VSS rowdrv
XRD VDD VDD RWLEN WWLEN FBEN WWLD RWLD FBD VDD VSS rowdrv
.ends decoder
