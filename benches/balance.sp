* balance of rise and fall delays at fanout 4 with a 1 ns input ramp

* Each cell drives four copies of its own input pin, side inputs held at the
* level that lets the switching input move the output. The ramp is 0 to 100%
* in 1 ns, and delays are taken at 50% of the supply.

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vramp ramp 0 pulse(0 {vdd} 1n 1n 1n 9n 20n)

* inv_1
xinv_1 ramp vgnd vgnd vpwr vpwr inv_1_y agave__inv_1
xinv_1_load1 inv_1_y vgnd vgnd vpwr vpwr inv_1_z1 agave__inv_1
xinv_1_load2 inv_1_y vgnd vgnd vpwr vpwr inv_1_z2 agave__inv_1
xinv_1_load3 inv_1_y vgnd vgnd vpwr vpwr inv_1_z3 agave__inv_1
xinv_1_load4 inv_1_y vgnd vgnd vpwr vpwr inv_1_z4 agave__inv_1

* inv_2
xinv_2 ramp vgnd vgnd vpwr vpwr inv_2_y agave__inv_2
xinv_2_load1 inv_2_y vgnd vgnd vpwr vpwr inv_2_z1 agave__inv_2
xinv_2_load2 inv_2_y vgnd vgnd vpwr vpwr inv_2_z2 agave__inv_2
xinv_2_load3 inv_2_y vgnd vgnd vpwr vpwr inv_2_z3 agave__inv_2
xinv_2_load4 inv_2_y vgnd vgnd vpwr vpwr inv_2_z4 agave__inv_2

* nand2_1, input A with B high, then input B with A high
xnand2_1_a ramp vpwr vgnd vgnd vpwr vpwr nand2_1_ya agave__nand2_1
xnand2_1_a_load1 nand2_1_ya vpwr vgnd vgnd vpwr vpwr nand2_1_za1 agave__nand2_1
xnand2_1_a_load2 nand2_1_ya vpwr vgnd vgnd vpwr vpwr nand2_1_za2 agave__nand2_1
xnand2_1_a_load3 nand2_1_ya vpwr vgnd vgnd vpwr vpwr nand2_1_za3 agave__nand2_1
xnand2_1_a_load4 nand2_1_ya vpwr vgnd vgnd vpwr vpwr nand2_1_za4 agave__nand2_1
xnand2_1_b vpwr ramp vgnd vgnd vpwr vpwr nand2_1_yb agave__nand2_1
xnand2_1_b_load1 vpwr nand2_1_yb vgnd vgnd vpwr vpwr nand2_1_zb1 agave__nand2_1
xnand2_1_b_load2 vpwr nand2_1_yb vgnd vgnd vpwr vpwr nand2_1_zb2 agave__nand2_1
xnand2_1_b_load3 vpwr nand2_1_yb vgnd vgnd vpwr vpwr nand2_1_zb3 agave__nand2_1
xnand2_1_b_load4 vpwr nand2_1_yb vgnd vgnd vpwr vpwr nand2_1_zb4 agave__nand2_1

* aoi21_1, input A1 with A2 high and B1 low
xaoi21_1_a1 ramp vpwr vgnd vgnd vgnd vpwr vpwr aoi21_1_a1_y agave__aoi21_1
xaoi21_1_a1_load1 aoi21_1_a1_y vpwr vgnd vgnd vgnd vpwr vpwr aoi21_1_a1_z1 agave__aoi21_1
xaoi21_1_a1_load2 aoi21_1_a1_y vpwr vgnd vgnd vgnd vpwr vpwr aoi21_1_a1_z2 agave__aoi21_1
xaoi21_1_a1_load3 aoi21_1_a1_y vpwr vgnd vgnd vgnd vpwr vpwr aoi21_1_a1_z3 agave__aoi21_1
xaoi21_1_a1_load4 aoi21_1_a1_y vpwr vgnd vgnd vgnd vpwr vpwr aoi21_1_a1_z4 agave__aoi21_1

* aoi21_1, input A2 with A1 high and B1 low
xaoi21_1_a2 vpwr ramp vgnd vgnd vgnd vpwr vpwr aoi21_1_a2_y agave__aoi21_1
xaoi21_1_a2_load1 vpwr aoi21_1_a2_y vgnd vgnd vgnd vpwr vpwr aoi21_1_a2_z1 agave__aoi21_1
xaoi21_1_a2_load2 vpwr aoi21_1_a2_y vgnd vgnd vgnd vpwr vpwr aoi21_1_a2_z2 agave__aoi21_1
xaoi21_1_a2_load3 vpwr aoi21_1_a2_y vgnd vgnd vgnd vpwr vpwr aoi21_1_a2_z3 agave__aoi21_1
xaoi21_1_a2_load4 vpwr aoi21_1_a2_y vgnd vgnd vgnd vpwr vpwr aoi21_1_a2_z4 agave__aoi21_1

* aoi21_1, input B1 with A1 and A2 low
xaoi21_1_b1_00 vgnd vgnd ramp vgnd vgnd vpwr vpwr aoi21_1_b1_00_y agave__aoi21_1
xaoi21_1_b1_00_load1 vgnd vgnd aoi21_1_b1_00_y vgnd vgnd vpwr vpwr aoi21_1_b1_00_z1 agave__aoi21_1
xaoi21_1_b1_00_load2 vgnd vgnd aoi21_1_b1_00_y vgnd vgnd vpwr vpwr aoi21_1_b1_00_z2 agave__aoi21_1
xaoi21_1_b1_00_load3 vgnd vgnd aoi21_1_b1_00_y vgnd vgnd vpwr vpwr aoi21_1_b1_00_z3 agave__aoi21_1
xaoi21_1_b1_00_load4 vgnd vgnd aoi21_1_b1_00_y vgnd vgnd vpwr vpwr aoi21_1_b1_00_z4 agave__aoi21_1

* aoi21_1, input B1 with A1 high and A2 low
xaoi21_1_b1_10 vpwr vgnd ramp vgnd vgnd vpwr vpwr aoi21_1_b1_10_y agave__aoi21_1
xaoi21_1_b1_10_load1 vpwr vgnd aoi21_1_b1_10_y vgnd vgnd vpwr vpwr aoi21_1_b1_10_z1 agave__aoi21_1
xaoi21_1_b1_10_load2 vpwr vgnd aoi21_1_b1_10_y vgnd vgnd vpwr vpwr aoi21_1_b1_10_z2 agave__aoi21_1
xaoi21_1_b1_10_load3 vpwr vgnd aoi21_1_b1_10_y vgnd vgnd vpwr vpwr aoi21_1_b1_10_z3 agave__aoi21_1
xaoi21_1_b1_10_load4 vpwr vgnd aoi21_1_b1_10_y vgnd vgnd vpwr vpwr aoi21_1_b1_10_z4 agave__aoi21_1

* aoi21_1, input B1 with A1 low and A2 high
xaoi21_1_b1_01 vgnd vpwr ramp vgnd vgnd vpwr vpwr aoi21_1_b1_01_y agave__aoi21_1
xaoi21_1_b1_01_load1 vgnd vpwr aoi21_1_b1_01_y vgnd vgnd vpwr vpwr aoi21_1_b1_01_z1 agave__aoi21_1
xaoi21_1_b1_01_load2 vgnd vpwr aoi21_1_b1_01_y vgnd vgnd vpwr vpwr aoi21_1_b1_01_z2 agave__aoi21_1
xaoi21_1_b1_01_load3 vgnd vpwr aoi21_1_b1_01_y vgnd vgnd vpwr vpwr aoi21_1_b1_01_z3 agave__aoi21_1
xaoi21_1_b1_01_load4 vgnd vpwr aoi21_1_b1_01_y vgnd vgnd vpwr vpwr aoi21_1_b1_01_z4 agave__aoi21_1
* clkbuf_4, whole and each stage, the stages measured at the labelled net mid
xclkbuf_4 ramp vgnd vgnd vpwr vpwr clkbuf_4_x agave__clkbuf_4
xclkbuf_4_load1 clkbuf_4_x vgnd vgnd vpwr vpwr clkbuf_4_z1 agave__clkbuf_4
xclkbuf_4_load2 clkbuf_4_x vgnd vgnd vpwr vpwr clkbuf_4_z2 agave__clkbuf_4
xclkbuf_4_load3 clkbuf_4_x vgnd vgnd vpwr vpwr clkbuf_4_z3 agave__clkbuf_4
xclkbuf_4_load4 clkbuf_4_x vgnd vgnd vpwr vpwr clkbuf_4_z4 agave__clkbuf_4

* buf_2, whole and each stage, the stages measured at the labelled net mid
xbuf_2 ramp vgnd vgnd vpwr vpwr buf_2_x agave__buf_2
xbuf_2_load1 buf_2_x vgnd vgnd vpwr vpwr buf_2_z1 agave__buf_2
xbuf_2_load2 buf_2_x vgnd vgnd vpwr vpwr buf_2_z2 agave__buf_2
xbuf_2_load3 buf_2_x vgnd vgnd vpwr vpwr buf_2_z3 agave__buf_2
xbuf_2_load4 buf_2_x vgnd vgnd vpwr vpwr buf_2_z4 agave__buf_2

* dfxtp_1, CLK to Q, with a clock of its own: D is stored low at the first
* rising edge, high at the second and low again at the third
vclk_dfxtp_1 dfxtp_1_clk 0 pulse(0 {vdd} 1n 1n 1n 1n 4n)
vd_dfxtp_1 dfxtp_1_d 0 pwl(0 0 3n 0 4n {vdd} 7n {vdd} 8n 0)
xdfxtp_1 dfxtp_1_clk dfxtp_1_d vgnd vgnd vpwr vpwr dfxtp_1_q agave__dfxtp_1
xdfxtp_1_load1 dfxtp_1_clk dfxtp_1_q vgnd vgnd vpwr vpwr dfxtp_1_z1 agave__dfxtp_1
xdfxtp_1_load2 dfxtp_1_clk dfxtp_1_q vgnd vgnd vpwr vpwr dfxtp_1_z2 agave__dfxtp_1
xdfxtp_1_load3 dfxtp_1_clk dfxtp_1_q vgnd vgnd vpwr vpwr dfxtp_1_z3 agave__dfxtp_1
xdfxtp_1_load4 dfxtp_1_clk dfxtp_1_q vgnd vgnd vpwr vpwr dfxtp_1_z4 agave__dfxtp_1

* A 5 ps step moved no printed percentage by more than 0.06 points against a
* 1 ps step and runs five times faster. The window ends 2 ns after the last
* input edge, so that slow outputs still cross 50% inside it.
.tran 5p 14n

.meas tran inv_1_a_tphl trig v(ramp) val={vdd/2} rise=1 targ v(inv_1_y) val={vdd/2} fall=1
.meas tran inv_1_a_tplh trig v(ramp) val={vdd/2} fall=1 targ v(inv_1_y) val={vdd/2} rise=1
.meas tran inv_1_pct param='200*abs(inv_1_a_tplh-inv_1_a_tphl)/(inv_1_a_tplh+inv_1_a_tphl)'

.meas tran inv_2_a_tphl trig v(ramp) val={vdd/2} rise=1 targ v(inv_2_y) val={vdd/2} fall=1
.meas tran inv_2_a_tplh trig v(ramp) val={vdd/2} fall=1 targ v(inv_2_y) val={vdd/2} rise=1
.meas tran inv_2_pct param='200*abs(inv_2_a_tplh-inv_2_a_tphl)/(inv_2_a_tplh+inv_2_a_tphl)'

.meas tran nand2_1_a_tphl trig v(ramp) val={vdd/2} rise=1 targ v(nand2_1_ya) val={vdd/2} fall=1
.meas tran nand2_1_a_tplh trig v(ramp) val={vdd/2} fall=1 targ v(nand2_1_ya) val={vdd/2} rise=1
.meas tran nand2_1_b_tphl trig v(ramp) val={vdd/2} rise=1 targ v(nand2_1_yb) val={vdd/2} fall=1
.meas tran nand2_1_b_tplh trig v(ramp) val={vdd/2} fall=1 targ v(nand2_1_yb) val={vdd/2} rise=1
.meas tran nand2_1_a_pct param='200*abs(nand2_1_a_tplh-nand2_1_a_tphl)/(nand2_1_a_tplh+nand2_1_a_tphl)'
.meas tran nand2_1_b_pct param='200*abs(nand2_1_b_tplh-nand2_1_b_tphl)/(nand2_1_b_tplh+nand2_1_b_tphl)'
.meas tran nand2_1_pct param='max(nand2_1_a_pct,nand2_1_b_pct)'

.meas tran aoi21_1_a1_tphl trig v(ramp) val={vdd/2} rise=1 targ v(aoi21_1_a1_y) val={vdd/2} fall=1
.meas tran aoi21_1_a1_tplh trig v(ramp) val={vdd/2} fall=1 targ v(aoi21_1_a1_y) val={vdd/2} rise=1
.meas tran aoi21_1_a2_tphl trig v(ramp) val={vdd/2} rise=1 targ v(aoi21_1_a2_y) val={vdd/2} fall=1
.meas tran aoi21_1_a2_tplh trig v(ramp) val={vdd/2} fall=1 targ v(aoi21_1_a2_y) val={vdd/2} rise=1
.meas tran aoi21_1_b1_00_tphl trig v(ramp) val={vdd/2} rise=1 targ v(aoi21_1_b1_00_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_00_tplh trig v(ramp) val={vdd/2} fall=1 targ v(aoi21_1_b1_00_y) val={vdd/2} rise=1
.meas tran aoi21_1_b1_10_tphl trig v(ramp) val={vdd/2} rise=1 targ v(aoi21_1_b1_10_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_10_tplh trig v(ramp) val={vdd/2} fall=1 targ v(aoi21_1_b1_10_y) val={vdd/2} rise=1
.meas tran aoi21_1_b1_01_tphl trig v(ramp) val={vdd/2} rise=1 targ v(aoi21_1_b1_01_y) val={vdd/2} fall=1
.meas tran aoi21_1_b1_01_tplh trig v(ramp) val={vdd/2} fall=1 targ v(aoi21_1_b1_01_y) val={vdd/2} rise=1
.meas tran aoi21_1_a1_pct param='200*abs(aoi21_1_a1_tplh-aoi21_1_a1_tphl)/(aoi21_1_a1_tplh+aoi21_1_a1_tphl)'
.meas tran aoi21_1_a2_pct param='200*abs(aoi21_1_a2_tplh-aoi21_1_a2_tphl)/(aoi21_1_a2_tplh+aoi21_1_a2_tphl)'
.meas tran aoi21_1_b1_00_pct param='200*abs(aoi21_1_b1_00_tplh-aoi21_1_b1_00_tphl)/(aoi21_1_b1_00_tplh+aoi21_1_b1_00_tphl)'
.meas tran aoi21_1_b1_10_pct param='200*abs(aoi21_1_b1_10_tplh-aoi21_1_b1_10_tphl)/(aoi21_1_b1_10_tplh+aoi21_1_b1_10_tphl)'
.meas tran aoi21_1_b1_01_pct param='200*abs(aoi21_1_b1_01_tplh-aoi21_1_b1_01_tphl)/(aoi21_1_b1_01_tplh+aoi21_1_b1_01_tphl)'
.meas tran aoi21_1_pct param='max(max(aoi21_1_a1_pct,aoi21_1_a2_pct),max(max(aoi21_1_b1_00_pct,aoi21_1_b1_10_pct),aoi21_1_b1_01_pct))'

.meas tran clkbuf_4_tplh trig v(ramp) val={vdd/2} rise=1 targ v(clkbuf_4_x) val={vdd/2} rise=1
.meas tran clkbuf_4_tphl trig v(ramp) val={vdd/2} fall=1 targ v(clkbuf_4_x) val={vdd/2} fall=1
.meas tran clkbuf_4_stage1_tphl trig v(ramp) val={vdd/2} rise=1 targ v(xclkbuf_4.mid) val={vdd/2} fall=1
.meas tran clkbuf_4_stage1_tplh trig v(ramp) val={vdd/2} fall=1 targ v(xclkbuf_4.mid) val={vdd/2} rise=1
.meas tran clkbuf_4_stage2_tplh trig v(xclkbuf_4.mid) val={vdd/2} fall=1 targ v(clkbuf_4_x) val={vdd/2} rise=1
.meas tran clkbuf_4_stage2_tphl trig v(xclkbuf_4.mid) val={vdd/2} rise=1 targ v(clkbuf_4_x) val={vdd/2} fall=1
.meas tran clkbuf_4_pct param='200*abs(clkbuf_4_tplh-clkbuf_4_tphl)/(clkbuf_4_tplh+clkbuf_4_tphl)'
.meas tran clkbuf_4_stage1_pct param='200*abs(clkbuf_4_stage1_tplh-clkbuf_4_stage1_tphl)/(clkbuf_4_stage1_tplh+clkbuf_4_stage1_tphl)'
.meas tran clkbuf_4_stage2_pct param='200*abs(clkbuf_4_stage2_tplh-clkbuf_4_stage2_tphl)/(clkbuf_4_stage2_tplh+clkbuf_4_stage2_tphl)'

.meas tran buf_2_tplh trig v(ramp) val={vdd/2} rise=1 targ v(buf_2_x) val={vdd/2} rise=1
.meas tran buf_2_tphl trig v(ramp) val={vdd/2} fall=1 targ v(buf_2_x) val={vdd/2} fall=1
.meas tran buf_2_stage1_tphl trig v(ramp) val={vdd/2} rise=1 targ v(xbuf_2.mid) val={vdd/2} fall=1
.meas tran buf_2_stage1_tplh trig v(ramp) val={vdd/2} fall=1 targ v(xbuf_2.mid) val={vdd/2} rise=1
.meas tran buf_2_stage2_tplh trig v(xbuf_2.mid) val={vdd/2} fall=1 targ v(buf_2_x) val={vdd/2} rise=1
.meas tran buf_2_stage2_tphl trig v(xbuf_2.mid) val={vdd/2} rise=1 targ v(buf_2_x) val={vdd/2} fall=1
.meas tran buf_2_pct param='200*abs(buf_2_tplh-buf_2_tphl)/(buf_2_tplh+buf_2_tphl)'
.meas tran buf_2_stage1_pct param='200*abs(buf_2_stage1_tplh-buf_2_stage1_tphl)/(buf_2_stage1_tplh+buf_2_stage1_tphl)'
.meas tran buf_2_stage2_pct param='200*abs(buf_2_stage2_tplh-buf_2_stage2_tphl)/(buf_2_stage2_tplh+buf_2_stage2_tphl)'

.meas tran dfxtp_1_tplh trig v(dfxtp_1_clk) val={vdd/2} rise=2 targ v(dfxtp_1_q) val={vdd/2} td=5n rise=1
.meas tran dfxtp_1_tphl trig v(dfxtp_1_clk) val={vdd/2} rise=3 targ v(dfxtp_1_q) val={vdd/2} td=9n fall=1
.meas tran dfxtp_1_pct param='200*abs(dfxtp_1_tplh-dfxtp_1_tphl)/(dfxtp_1_tplh+dfxtp_1_tphl)'

.end
