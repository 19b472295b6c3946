* Vintre receive lane: pads to 8-bit words at 2 GHz
* Supplies are split by block (vdd_term ... vdd_bias) so that the bench can sum energy block by block.
.subckt lane inp inn clk_ip clk_in clk_qp clk_qn eq0 eq1 eq2 eq3 pi0 pi1 pi2 pi3 pi4 pi5
+ dac_e0 dac_e1 dac_e2 dac_e3 dac_e4 dac_e5 dac_e6 dac_o0 dac_o1 dac_o2 dac_o3 dac_o4 dac_o5 dac_o6
+ pd pd_ctle3 settle rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_clk1g
+ vdd_term vdd_ctle vdd_la vdd_slicer vdd_demux vdd_clock vdd_bias vss

* bias
xbias ib_ctle1 ib_ctle2 ib_ctle3 ib_la_even ib_la_odd ib_dac_even ib_dac_odd ib_pi vdd_bias vss bias

* termination and equaliser
xterm inp inn vcm vdd_term vss term
xctle1 inp inn ctle1_p ctle1_n eq0 eq1 eq2 eq3 vss ib_ctle1 vdd_ctle vss ctle_low
xctle2 ctle1_p ctle1_n ctle2_p ctle2_n eq0 eq1 eq2 eq3 vss ib_ctle2 vdd_ctle vss ctle_high
xctle3 ctle2_p ctle2_n ctle3_p ctle3_n eq0 eq1 eq2 eq3 pd_ctle3 ib_ctle3 vdd_ctle vss ctle_high
xcouple ctle3_p ctle3_n la_in_p la_in_n settle vdd_ctle vss couple

* limiting amplifiers with their offset DACs, sign in bit 6
xla_even la_in_p la_in_n slicer_even_p slicer_even_n dac_e6 dac_e0 dac_e1 dac_e2 dac_e3 dac_e4 dac_e5
+ pd ib_la_even ib_dac_even vdd_la vss la_dac
xla_odd la_in_p la_in_n slicer_odd_p slicer_odd_n dac_o6 dac_o0 dac_o1 dac_o2 dac_o3 dac_o4 dac_o5
+ pd ib_la_odd ib_dac_odd vdd_la vss la_dac

* slicers
xslicer_even slicer_even_p slicer_even_n clk0 decide_even_p decide_even_n vdd_slicer vss strongarm
xlatch_even decide_even_n decide_even_p bit_even bit_even_b vdd_slicer vss sr_latch
xslicer_odd slicer_odd_p slicer_odd_n clk180 decide_odd_p decide_odd_n vdd_slicer vss strongarm
xlatch_odd decide_odd_n decide_odd_p bit_odd bit_odd_b vdd_slicer vss sr_latch

* clock path, the phase code registered on the falling edge of rx_clk1g, half a cycle after the logic sets it
xpi clk_ip clk_in clk_qp clk_qn pi0 pi1 pi2 pi3 pi4 pi5 rx_clk1g pi_p pi_n ib_pi vdd_clock vss pi
xcml pi_p pi_n ib_pi cmos_p cmos_n vdd_clock vss cml2cmos
xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd_clock vss clkbuf

* demux, bits 2k from the even bank and 2k+1 from the odd one
xdivider dclk180 clk2g rx_clk1g vdd_demux vss clkdiv
xdemux_even bit_even dclk0 dclk0_b dclk180 dclk180_b clk2g rx_data0 rx_data2 rx_data4 rx_data6 vdd_demux vss demux4
xdemux_odd bit_odd dclk180 dclk180_b dclk180 dclk180 clk2g rx_data1 rx_data3 rx_data5 rx_data7 vdd_demux vss demux4

* wire loads
Cw_vcm vcm vss {cwire}
Cw_ctle1_p ctle1_p vss {cwire}
Cw_ctle1_n ctle1_n vss {cwire}
Cw_ctle2_p ctle2_p vss {cwire}
Cw_ctle2_n ctle2_n vss {cwire}
Cw_ctle3_p ctle3_p vss {cwire}
Cw_ctle3_n ctle3_n vss {cwire}
Cw_la_in_p la_in_p vss {cwire}
Cw_la_in_n la_in_n vss {cwire}
Cw_slicer_even_p slicer_even_p vss {cwire}
Cw_slicer_even_n slicer_even_n vss {cwire}
Cw_slicer_odd_p slicer_odd_p vss {cwire}
Cw_slicer_odd_n slicer_odd_n vss {cwire}
Cw_decide_even_p decide_even_p vss {cwire}
Cw_decide_even_n decide_even_n vss {cwire}
Cw_decide_odd_p decide_odd_p vss {cwire}
Cw_decide_odd_n decide_odd_n vss {cwire}
Cw_bit_even bit_even vss {cwire}
Cw_bit_even_b bit_even_b vss {cwire}
Cw_bit_odd bit_odd vss {cwire}
Cw_bit_odd_b bit_odd_b vss {cwire}
Cw_pi_p pi_p vss {cwire}
Cw_pi_n pi_n vss {cwire}
Cw_cmos_p cmos_p vss {cwire}
Cw_cmos_n cmos_n vss {cwire}
Cw_clk0 clk0 vss {cwire}
Cw_clk180 clk180 vss {cwire}
Cw_dclk0 dclk0 vss {cwire}
Cw_dclk180 dclk180 vss {cwire}
Cw_dclk0_b dclk0_b vss {cwire}
Cw_dclk180_b dclk180_b vss {cwire}
Cw_clk2g clk2g vss {cwire}
Cw_ib_ctle1 ib_ctle1 vss {cwire}
Cw_ib_ctle2 ib_ctle2 vss {cwire}
Cw_ib_ctle3 ib_ctle3 vss {cwire}
Cw_ib_la_even ib_la_even vss {cwire}
Cw_ib_la_odd ib_la_odd vss {cwire}
Cw_ib_dac_even ib_dac_even vss {cwire}
Cw_ib_dac_odd ib_dac_odd vss {cwire}
Cw_ib_pi ib_pi vss {cwire}
.ends lane
