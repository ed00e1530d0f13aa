* Drawn column, bit 15
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWLD FBD RWLD DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS
* array, row 0 nearest the periphery
Xc0 WWL0 FB0 RWL0 WBL RBL VDDA VSS bitcell
Xc1 WWL1 FB1 RWL1 WBL RBL VDDA VSS bitcell
Xc2 WWL2 FB2 RWL2 WBL RBL VDDA VSS bitcell
Xc3 WWL3 FB3 RWL3 WBL RBL VDDA VSS bitcell
Xc4 WWL4 FB4 RWL4 WBL RBL VDDA VSS bitcell
Xc5 WWL5 FB5 RWL5 WBL RBL VDDA VSS bitcell
Xc6 WWL6 FB6 RWL6 WBL RBL VDDA VSS bitcell
Xc7 WWL7 FB7 RWL7 WBL RBL VDDA VSS bitcell
Xc8 WWL8 FB8 RWL8 WBL RBL VDDA VSS bitcell
Xc9 WWL9 FB9 RWL9 WBL RBL VDDA VSS bitcell
Xc10 WWL10 FB10 RWL10 WBL RBL VDDA VSS bitcell
Xc11 WWL11 FB11 RWL11 WBL RBL VDDA VSS bitcell
Xc12 WWL12 FB12 RWL12 WBL RBL VDDA VSS bitcell
Xc13 WWL13 FB13 RWL13 WBL RBL VDDA VSS bitcell
Xc14 WWL14 FB14 RWL14 WBL RBL VDDA VSS bitcell
Xc15 WWL15 FB15 RWL15 WBL RBL VDDA VSS bitcell
* dummy tile above row 15: a row's gate load on the dummy lines, its WBL on VSS and its RBL
* its own, so it shares no bitline with the array
Xcd WWLD FBD RWLD VSS rbld VDDA VSS bitcell
* periphery
Xwd WBL DL WDEN WPRE_B VDD VSS wdrv
Xpre RBL PRE_B SO VDD rblpre
Xsa RBL SO VDD VSS sense
Xol SO SAE Q VDD VSS olatch
.ends column
