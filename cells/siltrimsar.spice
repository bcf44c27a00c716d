* SILTRIMSAR macro

.subckt siltrimsar VDD VSS VREF VINP VINN CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TFLAG

* comparator, time comparators and ring oscillator
* Keep the core the first instance: ngspice draws mismatch in instance order,
* and the trim decks must draw the same core for the same seed.
* A positive input lowers top_p, so top_n drives the comparator's plus input.
Xcore top_n top_p en TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 sel0 sel1 tcp tcn ck_int VDD VSS decision_core

* pin buffers
* TRIM is static and goes straight to the ring's own input inverters.
XBclk clk_b CLK VDD VSS sg13g2_buf_1
XBrst rst_b RST_N VDD VSS sg13g2_buf_1

* sampling switches and phases
Xsmp VINP VINN smp vcm top_p top_n drv_en
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd VDD VSS sampler

* capacitor array, drivers and VCM/VTOP divider
Xdac top_p top_n
+ bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ drv_en vcm VREF VDD VSS cdac

* logic, cosimulated from rtl/siltrimsar_ctrl.sv
* The deck defines the model siltrimsar_logic, which names the compiled RTL.
Ain [clk_b rst_b ck_int tcp tcn] [d_clk d_rst d_ck d_tcp d_tcn] siltrimsar_in
Alogic [d_clk d_rst d_ck d_tcp d_tcn]
+ [q_smp q_en q_sel1 q_sel0
+  q_dp9 q_dp8 q_dp7 q_dp6 q_dp5 q_dp4 q_dp3 q_dp2 q_dp1
+  q_dn9 q_dn8 q_dn7 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1
+  q_do9 q_do8 q_do7 q_do6 q_do5 q_do4 q_do3 q_do2 q_do1 q_do0 q_rdy q_tf] siltrimsar_logic

* routed clock-to-output delays
* The models, one a group, come from build/flow/routed_delays.spice, which
* make flow writes and the deck includes. Each holds its group's routed delay
* less the share that d_cosim applies itself.
ARsmp q_smp d_smp routed_smp
ARen q_en d_en routed_en
ARsel1 q_sel1 d_sel1 routed_sel
ARsel0 q_sel0 d_sel0 routed_sel
ARdp9 q_dp9 d_dp9 routed_dacp
ARdp8 q_dp8 d_dp8 routed_dacp
ARdp7 q_dp7 d_dp7 routed_dacp
ARdp6 q_dp6 d_dp6 routed_dacp
ARdp5 q_dp5 d_dp5 routed_dacp
ARdp4 q_dp4 d_dp4 routed_dacp
ARdp3 q_dp3 d_dp3 routed_dacp
ARdp2 q_dp2 d_dp2 routed_dacp
ARdp1 q_dp1 d_dp1 routed_dacp
ARdn9 q_dn9 d_dn9 routed_dacn
ARdn8 q_dn8 d_dn8 routed_dacn
ARdn7 q_dn7 d_dn7 routed_dacn
ARdn6 q_dn6 d_dn6 routed_dacn
ARdn5 q_dn5 d_dn5 routed_dacn
ARdn4 q_dn4 d_dn4 routed_dacn
ARdn3 q_dn3 d_dn3 routed_dacn
ARdn2 q_dn2 d_dn2 routed_dacn
ARdn1 q_dn1 d_dn1 routed_dacn
ARdo9 q_do9 d_do9 routed_dout
ARdo8 q_do8 d_do8 routed_dout
ARdo7 q_do7 d_do7 routed_dout
ARdo6 q_do6 d_do6 routed_dout
ARdo5 q_do5 d_do5 routed_dout
ARdo4 q_do4 d_do4 routed_dout
ARdo3 q_do3 d_do3 routed_dout
ARdo2 q_do2 d_do2 routed_dout
ARdo1 q_do1 d_do1 routed_dout
ARdo0 q_do0 d_do0 routed_dout
ARrdy q_rdy d_rdy routed_drdy
ARtf q_tf d_tf routed_tflag

* bridges back to the analog nets
Aout [d_smp d_en d_sel1 d_sel0
+  d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1
+  d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1
+  d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0 d_rdy d_tf]
+ [l_smp l_en l_sel1 l_sel0
+  l_dp9 l_dp8 l_dp7 l_dp6 l_dp5 l_dp4 l_dp3 l_dp2 l_dp1
+  l_dn9 l_dn8 l_dn7 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TFLAG] siltrimsar_out
.model siltrimsar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model siltrimsar_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* logic outputs into the analog blocks through standard-cell buffers
* DOUT, DRDY and TFLAG leave the macro from the logic itself, so they get no
* analog buffer here.
XBsmp smp l_smp VDD VSS sg13g2_buf_1
XBen en l_en VDD VSS sg13g2_buf_1
XBsel1 sel1 l_sel1 VDD VSS sg13g2_buf_1
XBsel0 sel0 l_sel0 VDD VSS sg13g2_buf_1
XBdp1 dp1 l_dp1 VDD VSS sg13g2_buf_1
XBdp2 dp2 l_dp2 VDD VSS sg13g2_buf_1
XBdp3 dp3 l_dp3 VDD VSS sg13g2_buf_1
XBdp4 dp4 l_dp4 VDD VSS sg13g2_buf_1
XBdp5 dp5 l_dp5 VDD VSS sg13g2_buf_1
XBdp6 dp6 l_dp6 VDD VSS sg13g2_buf_1
XBdp7 dp7 l_dp7 VDD VSS sg13g2_buf_1
XBdp8 dp8 l_dp8 VDD VSS sg13g2_buf_1
XBdp9 dp9 l_dp9 VDD VSS sg13g2_buf_1
XBdn1 dn1 l_dn1 VDD VSS sg13g2_buf_1
XBdn2 dn2 l_dn2 VDD VSS sg13g2_buf_1
XBdn3 dn3 l_dn3 VDD VSS sg13g2_buf_1
XBdn4 dn4 l_dn4 VDD VSS sg13g2_buf_1
XBdn5 dn5 l_dn5 VDD VSS sg13g2_buf_1
XBdn6 dn6 l_dn6 VDD VSS sg13g2_buf_1
XBdn7 dn7 l_dn7 VDD VSS sg13g2_buf_1
XBdn8 dn8 l_dn8 VDD VSS sg13g2_buf_1
XBdn9 dn9 l_dn9 VDD VSS sg13g2_buf_1

* wire loads on the long control nets
XWsmp smp VSS cparasitic c=10f
XWen en VSS cparasitic c=5f
XWsel1 sel1 VSS cparasitic c=5f
XWsel0 sel0 VSS cparasitic c=5f
XWtcp tcp VSS cparasitic c=3f
XWtcn tcn VSS cparasitic c=3f
XWck ck_int VSS cparasitic c=3f
.ends siltrimsar
