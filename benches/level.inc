* the tester's input level, 6.25 uV a step in two's complement. The tester shifts two candidate
* words one bit a level_clock into shadow registers a and b, top bit first, and level_load copies
* the one chosen by level_data[1] onto the input in one step.
.model level_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model level_and d_and(rise_delay=10p fall_delay=10p)
.model level_or d_or(rise_delay=10p fall_delay=10p)
.model level_not d_inverter(rise_delay=10p fall_delay=10p)

* Events on nets that reach no analog part are not kept in order when the analog step is longer than
* their spacing, so every line of the tester's level interface drives a bridge, which puts a time
* point on each of its edges.
alevel_edges [lvclk_d lvload_d lvd1_d lvd0_d] [level_clock_edge level_load_edge level_high_edge level_low_edge] level_edge
.model level_edge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

aa0 lvd1_d lvclk_d NULL NULL a0_d NULL level_flop
aa1 a0_d lvclk_d NULL NULL a1_d NULL level_flop
aa2 a1_d lvclk_d NULL NULL a2_d NULL level_flop
aa3 a2_d lvclk_d NULL NULL a3_d NULL level_flop
aa4 a3_d lvclk_d NULL NULL a4_d NULL level_flop
aa5 a4_d lvclk_d NULL NULL a5_d NULL level_flop
aa6 a5_d lvclk_d NULL NULL a6_d NULL level_flop
aa7 a6_d lvclk_d NULL NULL a7_d NULL level_flop
aa8 a7_d lvclk_d NULL NULL a8_d NULL level_flop
aa9 a8_d lvclk_d NULL NULL a9_d NULL level_flop
aa10 a9_d lvclk_d NULL NULL a10_d NULL level_flop
aa11 a10_d lvclk_d NULL NULL a11_d NULL level_flop
aa12 a11_d lvclk_d NULL NULL a12_d NULL level_flop
aa13 a12_d lvclk_d NULL NULL a13_d NULL level_flop
aa14 a13_d lvclk_d NULL NULL a14_d NULL level_flop
aa15 a14_d lvclk_d NULL NULL a15_d NULL level_flop
aa16 a15_d lvclk_d NULL NULL a16_d NULL level_flop
aa17 a16_d lvclk_d NULL NULL a17_d NULL level_flop

ab0 lvd0_d lvclk_d NULL NULL b0_d NULL level_flop
ab1 b0_d lvclk_d NULL NULL b1_d NULL level_flop
ab2 b1_d lvclk_d NULL NULL b2_d NULL level_flop
ab3 b2_d lvclk_d NULL NULL b3_d NULL level_flop
ab4 b3_d lvclk_d NULL NULL b4_d NULL level_flop
ab5 b4_d lvclk_d NULL NULL b5_d NULL level_flop
ab6 b5_d lvclk_d NULL NULL b6_d NULL level_flop
ab7 b6_d lvclk_d NULL NULL b7_d NULL level_flop
ab8 b7_d lvclk_d NULL NULL b8_d NULL level_flop
ab9 b8_d lvclk_d NULL NULL b9_d NULL level_flop
ab10 b9_d lvclk_d NULL NULL b10_d NULL level_flop
ab11 b10_d lvclk_d NULL NULL b11_d NULL level_flop
ab12 b11_d lvclk_d NULL NULL b12_d NULL level_flop
ab13 b12_d lvclk_d NULL NULL b13_d NULL level_flop
ab14 b13_d lvclk_d NULL NULL b14_d NULL level_flop
ab15 b14_d lvclk_d NULL NULL b15_d NULL level_flop
ab16 b15_d lvclk_d NULL NULL b16_d NULL level_flop
ab17 b16_d lvclk_d NULL NULL b17_d NULL level_flop

anotsel lvd1_d nsel_d level_not
apicka0 [a0_d lvd1_d] pa0_d level_and
apickb0 [b0_d nsel_d] pb0_d level_and
apick0 [pa0_d pb0_d] p0_d level_or
alv0 p0_d lvload_d NULL NULL lv0_d NULL level_flop
apicka1 [a1_d lvd1_d] pa1_d level_and
apickb1 [b1_d nsel_d] pb1_d level_and
apick1 [pa1_d pb1_d] p1_d level_or
alv1 p1_d lvload_d NULL NULL lv1_d NULL level_flop
apicka2 [a2_d lvd1_d] pa2_d level_and
apickb2 [b2_d nsel_d] pb2_d level_and
apick2 [pa2_d pb2_d] p2_d level_or
alv2 p2_d lvload_d NULL NULL lv2_d NULL level_flop
apicka3 [a3_d lvd1_d] pa3_d level_and
apickb3 [b3_d nsel_d] pb3_d level_and
apick3 [pa3_d pb3_d] p3_d level_or
alv3 p3_d lvload_d NULL NULL lv3_d NULL level_flop
apicka4 [a4_d lvd1_d] pa4_d level_and
apickb4 [b4_d nsel_d] pb4_d level_and
apick4 [pa4_d pb4_d] p4_d level_or
alv4 p4_d lvload_d NULL NULL lv4_d NULL level_flop
apicka5 [a5_d lvd1_d] pa5_d level_and
apickb5 [b5_d nsel_d] pb5_d level_and
apick5 [pa5_d pb5_d] p5_d level_or
alv5 p5_d lvload_d NULL NULL lv5_d NULL level_flop
apicka6 [a6_d lvd1_d] pa6_d level_and
apickb6 [b6_d nsel_d] pb6_d level_and
apick6 [pa6_d pb6_d] p6_d level_or
alv6 p6_d lvload_d NULL NULL lv6_d NULL level_flop
apicka7 [a7_d lvd1_d] pa7_d level_and
apickb7 [b7_d nsel_d] pb7_d level_and
apick7 [pa7_d pb7_d] p7_d level_or
alv7 p7_d lvload_d NULL NULL lv7_d NULL level_flop
apicka8 [a8_d lvd1_d] pa8_d level_and
apickb8 [b8_d nsel_d] pb8_d level_and
apick8 [pa8_d pb8_d] p8_d level_or
alv8 p8_d lvload_d NULL NULL lv8_d NULL level_flop
apicka9 [a9_d lvd1_d] pa9_d level_and
apickb9 [b9_d nsel_d] pb9_d level_and
apick9 [pa9_d pb9_d] p9_d level_or
alv9 p9_d lvload_d NULL NULL lv9_d NULL level_flop
apicka10 [a10_d lvd1_d] pa10_d level_and
apickb10 [b10_d nsel_d] pb10_d level_and
apick10 [pa10_d pb10_d] p10_d level_or
alv10 p10_d lvload_d NULL NULL lv10_d NULL level_flop
apicka11 [a11_d lvd1_d] pa11_d level_and
apickb11 [b11_d nsel_d] pb11_d level_and
apick11 [pa11_d pb11_d] p11_d level_or
alv11 p11_d lvload_d NULL NULL lv11_d NULL level_flop
apicka12 [a12_d lvd1_d] pa12_d level_and
apickb12 [b12_d nsel_d] pb12_d level_and
apick12 [pa12_d pb12_d] p12_d level_or
alv12 p12_d lvload_d NULL NULL lv12_d NULL level_flop
apicka13 [a13_d lvd1_d] pa13_d level_and
apickb13 [b13_d nsel_d] pb13_d level_and
apick13 [pa13_d pb13_d] p13_d level_or
alv13 p13_d lvload_d NULL NULL lv13_d NULL level_flop
apicka14 [a14_d lvd1_d] pa14_d level_and
apickb14 [b14_d nsel_d] pb14_d level_and
apick14 [pa14_d pb14_d] p14_d level_or
alv14 p14_d lvload_d NULL NULL lv14_d NULL level_flop
apicka15 [a15_d lvd1_d] pa15_d level_and
apickb15 [b15_d nsel_d] pb15_d level_and
apick15 [pa15_d pb15_d] p15_d level_or
alv15 p15_d lvload_d NULL NULL lv15_d NULL level_flop
apicka16 [a16_d lvd1_d] pa16_d level_and
apickb16 [b16_d nsel_d] pb16_d level_and
apick16 [pa16_d pb16_d] p16_d level_or
alv16 p16_d lvload_d NULL NULL lv16_d NULL level_flop
apicka17 [a17_d lvd1_d] pa17_d level_and
apickb17 [b17_d nsel_d] pb17_d level_and
apick17 [pa17_d pb17_d] p17_d level_or
alv17 p17_d lvload_d NULL NULL lv17_d NULL level_flop

alevel [lv17_d lv16_d lv15_d lv14_d lv13_d lv12_d lv11_d lv10_d lv9_d lv8_d lv7_d lv6_d lv5_d lv4_d lv3_d lv2_d lv1_d lv0_d]
+ [lv17 lv16 lv15 lv14 lv13 lv12 lv11 lv10 lv9 lv8 lv7 lv6 lv5 lv4 lv3 lv2 lv1 lv0] level_out
.model level_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
bdiff vdiff 0 v=6.25e-6*(v(lv0)*1 + v(lv1)*2 + v(lv2)*4 + v(lv3)*8 + v(lv4)*16 + v(lv5)*32 + v(lv6)*64 + v(lv7)*128 + v(lv8)*256 + v(lv9)*512 + v(lv10)*1024 + v(lv11)*2048 + v(lv12)*4096 + v(lv13)*8192 + v(lv14)*16384 + v(lv15)*32768 + v(lv16)*65536 - v(lv17)*131072)
