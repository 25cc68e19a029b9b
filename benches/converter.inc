* whole converter on transistors, with the sequencer and tester in Icarus through d_cosim
.option klu
* In power-down each input's middle node floats between two off gates by design. A shunt of
* 1 Tohm on every node gives it a value, which keeps the time step from collapsing when the
* logic inputs move; it adds about 1 nA in all.
.option rshunt=1e12
.include ../cells/sar_analog.spice
* A deck that includes this defines .model bench, the compiled sequencer and tester.

* supply, reference and clock from the bench
vsup vdd 0 {vdd}
vrefp refp_s 0 {vrefp}
rrefp refp_s vrefp 10
crefp vrefp 0 10n
vrefn refn_s 0 {vrefn}
rrefn refn_s vrefn 10
crefn vrefn 0 10n
vcm cm_s 0 {vcm}
rcm cm_s vcm 10
ccm vcm 0 10n
vclk clk_s 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
rclk clk_s clk 50

* bridges and co-simulation, with every delay set
aclk [clk] [clk_d] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* The decision reads unknown between 30% and 70% of the supply, so a slow or stuck edge on COMP
* does not raise a storm of events; the sequencer samples it half a cycle after it settled.
acomp [comp] [comp_d] decision_in
.model decision_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
abench [clk_d comp_d] [pd_d cal_d track_d comp_en_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lvclk_d lvd2_d lvd1_d lvd0_d] bench
aout [pd_d cal_d track_d comp_en_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [pd cal track comp_en up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* the tester's input level: a shift register of three-bit groups, 6.25 uV a step
alv0 lvd0_d lvclk_d NULL NULL lv0_d NULL level_flop
alv1 lvd1_d lvclk_d NULL NULL lv1_d NULL level_flop
alv2 lvd2_d lvclk_d NULL NULL lv2_d NULL level_flop
alv3 lv0_d lvclk_d NULL NULL lv3_d NULL level_flop
alv4 lv1_d lvclk_d NULL NULL lv4_d NULL level_flop
alv5 lv2_d lvclk_d NULL NULL lv5_d NULL level_flop
alv6 lv3_d lvclk_d NULL NULL lv6_d NULL level_flop
alv7 lv4_d lvclk_d NULL NULL lv7_d NULL level_flop
alv8 lv5_d lvclk_d NULL NULL lv8_d NULL level_flop
alv9 lv6_d lvclk_d NULL NULL lv9_d NULL level_flop
alv10 lv7_d lvclk_d NULL NULL lv10_d NULL level_flop
alv11 lv8_d lvclk_d NULL NULL lv11_d NULL level_flop
alv12 lv9_d lvclk_d NULL NULL lv12_d NULL level_flop
alv13 lv10_d lvclk_d NULL NULL lv13_d NULL level_flop
alv14 lv11_d lvclk_d NULL NULL lv14_d NULL level_flop
alv15 lv12_d lvclk_d NULL NULL lv15_d NULL level_flop
alv16 lv13_d lvclk_d NULL NULL lv16_d NULL level_flop
alv17 lv14_d lvclk_d NULL NULL lv17_d NULL level_flop
.model level_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
alevel [lv17_d lv16_d lv15_d lv14_d lv13_d lv12_d lv11_d lv10_d lv9_d lv8_d lv7_d lv6_d lv5_d lv4_d lv3_d lv2_d lv1_d lv0_d]
+ [lv17 lv16 lv15 lv14 lv13 lv12 lv11 lv10 lv9 lv8 lv7 lv6 lv5 lv4 lv3 lv2 lv1 lv0] level_out
.model level_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
bdiff vdiff 0 v=6.25e-6*(v(lv0)*1 + v(lv1)*2 + v(lv2)*4 + v(lv3)*8 + v(lv4)*16 + v(lv5)*32 + v(lv6)*64 + v(lv7)*128 + v(lv8)*256 + v(lv9)*512 + v(lv10)*1024 + v(lv11)*2048 + v(lv12)*4096 + v(lv13)*8192 + v(lv14)*16384 + v(lv15)*32768 + v(lv16)*65536 - v(lv17)*131072)

* differential input through 100 ohm a side
binp inp_s 0 v={vcm} + v(vdiff)/2
binn inn_s 0 v={vcm} - v(vdiff)/2
rinp inp_s vinp 100
rinn inn_s vinn 100

xadc vdd 0 vrefp vrefn vcm vinp vinn clk pd cal track comp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5 trim4 trim3 trim2 trim1 trim0
+ comp sar_analog
ccomp comp 0 10f

* The output latch has no reset of its own, and an operating point leaves it balanced.
.ic v(comp)=0
