* makeram macro
* VDDC is the controller's share of VDD, a pin of its own so that a testbench can weigh
* the macro's power without the controller. Tie it to VDD.
.subckt makeram CLK EN WE A3 A2 A1 A0
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDC VDDA VSS

XCTRL CLK EN WE A3 A2 A1 A0
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST_N ROWS_LOW AL3 AL2 AL1 AL0
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDDC VSS ctrl

XCORE AL3 AL2 AL1 AL0
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B ROWS_LOW
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VSS core
.ends makeram
