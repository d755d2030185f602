* ============================================================================
* eight_finger.spice   IMD flop core before stacking, eight retention fingers
* ============================================================================
* The schematic of slidx_ntv__dfxbp_1 with single precharge pfets and eight
* fingers each of MN14 and MN15, kept as the clocked reading of readings.tcl
* and the old core of dip.tcl.
* Device names follow the paper's MN1 to MN10 and MP1 to MP4 where it names
* the device; the others are numbered on from there.

.subckt slidx_ntv__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N

* data inverter
xmp9 DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn16 DB D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* precharge of SB and RB
xmp5 SB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmp6 RB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* evaluation, cross-coupled over a clocked foot
xmn8 SB D ES VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn11 ES RB FOOT VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn7 RB DB ER VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn12 ER SB FOOT VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn13 FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* SB and RB inverters
xmp7 S SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn9 S SB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp8 R RB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn10 R RB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* data latch on virtual rails RB, SB and S, R
xmp1 QQ QB RB VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn1 QQ QB S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp2 QB QQ SB VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn2 QB QQ R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* charge control
xmp3 QQ SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmp4 QB RB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* implicit multiplexer
xmn5 QQ R S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn6 QB S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* retention of RB and SB while CLK is high
* MN14 and MN15 cut the path when CLK falls, so the precharge never fights it.
* They are eight fingers each because a CLK that dips to VDD - 0.20 V must
* still hold SB or RB low against the precharge device at ss and ff.
xmn3 RB R TR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn14 TR CLK QQ VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8
xmn4 SB S TS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn15 TS CLK QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8

* output inverters
xmp10 Q QB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn17 Q QB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp11 Q_N QQ VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xmn18 Q_N QQ VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

.ends
