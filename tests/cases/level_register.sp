* level register of the converter benches, with the sequencer and tester and no analog blocks
.param vdd=1.8
vclk clk 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
* the comparator's decision changes 5 ns after every second rising edge, so a firing sees both
vcomp comp 0 pulse(0 {vdd} 15n 100p 100p 124.8n 250n)

aclk [clk] [clk_d] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acomp [comp] [comp_d] decision_in
.model decision_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
abench [clk_d comp_d] [pd_d cal_d track_d comp_en_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lvclk_d lvload_d lvd1_d lvd0_d] bench
.model bench d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=4.5n
aout [track_d cal_d] [track cal] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.include @LEVEL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdiff) v(track) v(cal)
tran 4n 6.2u
wrdata levels.txt v(vdiff) v(track) v(cal)
.endc
.end
