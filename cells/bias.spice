* bias: constant-gm current reference with start-up, power-down and a mirrored output
.subckt bias VDD VSS PD VBN

* power-down complement
XMpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, long for leakage
XMpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail threshold

* core: M1 is the loop's reference device on VBLOOP, M2 is four copies of it over RS
XM1 VBLOOP VBLOOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA/um: gm/ID 9.6 at tt, 11 at ss_cold (gmid_nfet_01v8 L=2), Vgs under 0.8 V
XM2a VBP VBLOOP RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copies of M1
XM2b VBP VBLOOP RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copies of M1
XM2c VBP VBLOOP RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copies of M1
XM2d VBP VBLOOP RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copies of M1
XRs RS VSS VSS sky130_fd_pr__res_high_po w=1 l=60 $ sets 5 uA at tt: about 1/gm1 of M1 in moderate inversion, 20 kohm
XM3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt: Vsg 0.74 V at ss_cold (gmid_pfet_01v8_lvt L=1, 0.6 uA/um) keeps M2 saturated at 1.62 V
XM4 VBLOOP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity mirror of M3 into M1

* start-up: SENSE is high only while VBLOOP is low, and then pulls VBP to VBLOOP
XMsen SENSE VBLOOP SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, nearly off once VBLOOP is up because regular-Vt |Vt| is close to VDD - VBLOOP
XMsenen SUP PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down cuts the detector
XMsdn SENSE VBLOOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up by orders of magnitude once the core runs
XMsclamp SENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the start-up device off in power-down
XMst VBP SENSE VBLOOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick: a few uA from VBP into VBLOOP while SENSE is high

* Output. The comparator's bias filter (about 1.5 pF behind 45 kohm) hangs on VBN, so VBN is a
* diode of its own fed by copies of M4, and the loop starts unloaded.
XM5a VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of M4; two copies charge the filter twice as fast as one
XM5b VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM5a; four copies gained under 0.1 us at ss_cold
XM6a VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of M1, so VBN sets the tails' W=2 L=2 fingers to M1's current
XM6b VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM6a

* power-down clamps
XMclampn VBLOOP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VBLOOP to VSS stops the loop
XMclampo VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VBN to VSS turns every mirror off
XMclampp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VBP to VDD turns M3, M4 and M5 off

.ends bias
