* kahcds channel: blocks, drivers and the sequencer

.subckt channel col vz vrefp vrefn vcm vu0 vramp iref clk rst_n start
+ tr6 tr5 tr4 tr3 tr2 tr1 tr0 tst doff7 doff6 doff5 doff4 doff3 doff2 doff1 doff0 px_rst px_tx
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss

* BIAS AND COLUMN SOURCE
xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd vss bias
xcol col vbn vbc vss colsrc

* INTEGRATOR
xint col vz vrefp vrefn vcm vu0 out sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe
+ r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b
+ cre cu cu_b c0 c0o c0o_b c1 c1_b ib_ota vdd vss integrator

* COMPARATOR AND RAMP
xcmp out ramp cclk az q qb ib_cmp vdd vss comparator
xramp ramp vramp rrst rrun t6 t5 t4 t3 t2 t1 t0 ib_ramp vdd vss ramp
xwq q vss cparasitic c=5f
xwr ramp vss cparasitic c=10f

* DRIVERS
xph lsa lta lsb ltb lrt lrp lxt lxp lyt lyc lyu lcr lc0 lc0o lc1 laz lfire lrr lrun
+ lt6 lt5 lt4 lt3 lt2 lt1 lt0
+ sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b
+ x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b
+ az cclk rrst rrun t6 t5 t4 t3 t2 t1 t0 vdd vss phases

* SEQUENCER
* The logic runs in Icarus through d_cosim, whose vectors list the most
* significant bit first. Its bridges are the only ideal parts, and they
* meet the drivers' input gates.
ain [doff7 doff6 doff5 doff4 doff3 doff2 doff1 doff0 tst tr6 tr5 tr4 tr3 tr2 tr1 tr0 q start rst_n clk]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtst dt6 dt5 dt4 dt3 dt2 dt1 dt0 dq dstart drst dclk] channel_in
aseq [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtst dt6 dt5 dt4 dt3 dt2 dt1 dt0 dq dstart drst dclk]
+ [eready edone ec10 ec9 ec8 ec7 ec6 ec5 ec4 ec3 ec2 ec1 ec0 et6 et5 et4 et3 et2 et1 et0
+  erun efi ept epr err eaz ec1f ec0o ec0f ecr eyu eyc eyt exp ext erp ert etb esb eta esa]
+ kahcds_sequencer
aout [esa eta esb etb ert erp ext exp eyt eyc eyu ecr ec0f ec0o ec1f eaz err efi erun
+  et6 et5 et4 et3 et2 et1 et0]
+ [lsa lta lsb ltb lrt lrp lxt lxp lyt lyc lyu lcr lc0 lc0o lc1 laz lrr lfire lrun
+  lt6 lt5 lt4 lt3 lt2 lt1 lt0] channel_out
apix [epr ept] [px_rst px_tx] channel_out
acode [ec10 ec9 ec8 ec7 ec6 ec5 ec4 ec3 ec2 ec1 ec0 edone eready]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ready] channel_out
.model channel_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model channel_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends channel
