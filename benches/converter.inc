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
abench [clk_d comp_d] [pd_d cal_d track_d comp_en_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lvclk_d lvload_d lvd1_d lvd0_d] bench
aout [pd_d cal_d track_d comp_en_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [pd cal track comp_en up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.include level.inc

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
