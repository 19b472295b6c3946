* Behavioural stand-in for the lane, used only to prove the lane bench: ideal equaliser, slicers and demux
.subckt lane inp inn clk_ip clk_in clk_qp clk_qn eq0 eq1 eq2 eq3 pi0 pi1 pi2 pi3 pi4 pi5
+ dac_e0 dac_e1 dac_e2 dac_e3 dac_e4 dac_e5 dac_e6 dac_o0 dac_o1 dac_o2 dac_o3 dac_o4 dac_o5 dac_o6
+ pd pd_ctle3 settle rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_clk1g
+ vdd_term vdd_ctle vdd_la vdd_slicer vdd_demux vdd_clock vdd_bias vss

* supply currents, each block its own so that a swapped or dropped supply shows
Iterm vdd_term vss 0.1m
Ictle vdd_ctle vss 0.2m
Ila vdd_la vss 0.4m
Islicer vdd_slicer vss 0.8m
Idemux vdd_demux vss 1.6m
Iclock vdd_clock vss 3.2m
Ibias vdd_bias vss 6.4m

* termination
Bvcm vcm vss V=0.72*v(vdd_term)
Rtermp inp vcm 50
Rtermn inn vcm 50
Cpadp inp vss 150f
Cpadn inn vss 150f

* equaliser: three lead networks, zeros at 0.7, 2.5 and 2.5 GHz
Bstage1 a1 vss V=v(inp)-v(inn)
R1a a1 b1 1k
C1a a1 b1 227f
R1b b1 vss 250
Bstage2 a2 vss V=v(b1)*5
R2a a2 b2 1k
C2a a2 b2 64f
R2b b2 vss 333
Bstage3 a3 vss V=v(b2)*4
R3a a3 b3 1k
C3a a3 b3 64f
R3b b3 vss 333
Cpole b3 vss 10f

* LA input, ahead of the limiting
Blainp la_in_p vss V=0.45+0.5*v(b3)
Blainn la_in_n vss V=0.45-0.5*v(b3)

* limiting amplifiers
Bslep slicer_even_p vss V=0.55+0.15*tanh(v(b3)*4/0.15)
Bslen slicer_even_n vss V=0.55-0.15*tanh(v(b3)*4/0.15)
Bslop slicer_odd_p vss V=0.55+0.15*tanh(v(b3)*4/0.15)
Bslon slicer_odd_n vss V=0.55-0.15*tanh(v(b3)*4/0.15)

* clocks, delayed by the phase code at 1.95 ps a step
Bphase clkraw vss V=0.35+0.35*tanh((v(clk_ip)-v(clk_in))/0.01)
Tphase clkraw vss clkdelayed vss z0=50 td={1e-12}
Rphase clkdelayed vss 50
Bclk0 clk0 vss V=v(clkdelayed)
Bclk180 clk180 vss V=0.7-v(clkdelayed)

* slicers and demux in XSPICE
Bdeven deven vss V=v(slicer_even_p)-v(slicer_even_n)
Bdodd dodd vss V=v(slicer_odd_p)-v(slicer_odd_n)
Aadc [deven dodd clk0 clk180] [de do c0 c180] threshold
.model threshold adc_bridge(in_low=-0.001 in_high=0.001 rise_delay=1e-13 fall_delay=1e-13)
Aclkadc [clk0 clk180] [k0 k180] clockthreshold
.model clockthreshold adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
Aeven0 de k0 NULL NULL e0 e0n flop
Aeven1 e0 k0 NULL NULL e1 e1n flop
Aeven2 e1 k0 NULL NULL e2 e2n flop
Aeven3 e2 k0 NULL NULL e3 e3n flop
Aodd0 do k180 NULL NULL o0 o0n flop
Aodd1 o0 k180 NULL NULL o1 o1n flop
Aodd2 o1 k180 NULL NULL o2 o2n flop
Aodd3 o2 k180 NULL NULL o3 o3n flop
.model flop d_dff(clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=2e-12 fall_delay=2e-12)
Adivide k180 k2 divider
.model divider d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
Adivide1 k180 k1 divider8
.model divider8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
Aload0 e3 k2 NULL NULL w0 w0n flop
Aload1 o3 k2 NULL NULL w1 w1n flop
Aload2 e2 k2 NULL NULL w2 w2n flop
Aload3 o2 k2 NULL NULL w3 w3n flop
Aload4 e1 k2 NULL NULL w4 w4n flop
Aload5 o1 k2 NULL NULL w5 w5n flop
Aload6 e0 k2 NULL NULL w6 w6n flop
Aload7 o0 k2 NULL NULL w7 w7n flop

* the demux probes: bank clocks, and each bank's shift outputs and load clock as analog nodes
Bdclk0 dclk0 vss V=v(clk0)
Bdclk180 dclk180 vss V=v(clk180)
xdemux_even e0 e1 e2 e3 k2 standin_bank
xdemux_odd o0 o1 o2 o3 k2 standin_bank

Aout [w0 w1 w2 w3 w4 w5 w6 w7 k2 k1] [rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 clk2g rx_clk1g] level
.model level dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends lane

.subckt standin_bank d0 d1 d2 d3 dload
Aprobe [d0 d1 d2 d3 dload] [s0 s1 s2 s3 load] probe_level
.model probe_level dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends standin_bank
