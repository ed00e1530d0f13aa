* Write driver and WBL precharge
.subckt wdrv WBL DL WDEN WPRE_B VDD VSS
* Invert data and enable
XMN1 dlb DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ data inverter: drives two gates only
XMP1 dlb DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N, balanced; L 0.2: off in standby, for its leakage
XMN2 wdenb WDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ enable inverter: drives one gate
XMP2 wdenb WDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N, balanced
* Drive WBL: tristate inverter dlb -> WBL, enable device next to the output
XMP3 np dlb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58  $ pull-up, 2x N: WBL (about 15 fF) to rail well within 0.3 ns
XMP4 WBL wdenb np VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3  $ enable of the pull-up, series partner
XMN4 WBL WDEN nn VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3  $ enable of the pull-down; the write of 0 sinks the access current
XMN3 nn dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58  $ pull-down, series partner
* Precharge WBL
XMP5 WBL WPRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 15 fF in the low phase (several ns); small for junction load
.ends wdrv
