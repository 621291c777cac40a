comparator bench: auto-zero loop, decisions at small overdrive, ramp trip

* SUPPLIES
.csparam vdd={vdd}
vdut vdd 0 {vdd}
vbench vddb 0 {vdd}
iib vdd ib 5u

* DEVICE UNDER TEST
xdut inp inn clk az q qb ib vdd 0 comparator
xlq ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlqp ql q vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlb qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlbp qbl qb vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cq q 0 5f
cqb qb 0 5f

* INTEGRATOR OUTPUT U
* Steps of the overdrive sequence land 20 ns before each rising clock edge, then u drops to
* u0 - 30 mV for the ramp test.
vu usrc 0 pwl(0 0.55 320n 0.55 321n 0.5480 360n 0.5480 361n 0.5510 400n 0.5510 401n 0.5490
+ 440n 0.5490 441n 0.5505 480n 0.5505 481n 0.5495 520n 0.5495 521n 0.8000 560n 0.8000 561n 0.5495
+ 600n 0.5495 601n 0.3000 640n 0.3000 641n 0.5505 680n 0.5505 681n 0.5490 720n 0.5490 721n 0.5510
+ 760n 0.5510 761n 0.5495 800n 0.5495 801n 0.5505 840n 0.5505 841n 0.5480 880n 0.5480 881n 0.5520
+ 920n 0.5520 921n 0.5200)
ru usrc inp 1k
cu inp 0 0.5p

* RAMP OUTPUT
* Held at VRAMP through 1 kOhm until 1000 ns, then 0.2 uA into 2 pF gives 0.1 mV/ns.
vramp vr 0 0.85
shold vr inn hold 0 swhold
vhold hold 0 pwl(0 1 1000n 1 1000.1n 0)
.model swhold sw vt=0.5 vh=0 ron=1k roff=1e12
iramp inn 0 pwl(0 0 1000n 0 1000.1n 0.2u)
cramp inn 0 2p

* CLOCK AND AUTO-ZERO DRIVERS
* 23 pulses of 10 ns every 40 ns, then 100 MHz from 1005 ns.
vclki ca 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 9.9n 40n 23)
vclkr clkd ca pulse(0 {vdd} 1004.95n 0.1n 0.1n 4.9n 10n)
vaz azd 0 pwl(0 {vdd} 290n {vdd} 290.1n 0)
xck1 clkn clkd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xck1p clkn clkd vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xck2 clk clkn 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xck2p clk clkn vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xaz1 azn azd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xaz1p azn azd vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xaz2 az azn 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xaz2p az azn vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* AUTO-ZERO LOOP BREAK
* A second instance sits in auto-zero with its own switches open. Replicas of the auto-zero
* switches (same size as in the cell) close the loop through a probe on each side, and the two
* sides are driven in antiphase so that only the differential loop is measured.
vlu lu 0 0.55
vln ln 0 0.85
vlo lo 0 0
iibl vddb ibl 5u
xloop lu ln lo lo lq lqb ibl vddb 0 comparator
xrsa xloop.oa lo ra vddb sg13_lv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrsb xloop.ob lo rb vddb sg13_lv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
vpa xloop.ga ra dc 0 ac 1
vpb xloop.gb rb dc 0 ac 1 180
ipa 0 ra dc 0 ac 0
ipb 0 rb dc 0 ac 0 180

.control
set num_threads=1
option method=gear reltol=1e-4

* LOOP GAIN
* Tian's two injections: voltage first, then current.
ac dec 40 10k 10g
alter vpa acmag=0
alter vpb acmag=0
alter ipa acmag=1
alter ipb acmag=1
ac dec 40 10k 10g
let tv = -ac1.v(ra)/ac1.v(xloop.ga)
let ti = -(1 + ac2.i(vpa))/ac2.i(vpa)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
wrdata comparator_loop.txt t
meas ac loop_dc_db find tdb at=10k
let gain_dc = 10^(loop_dc_db/20)
echo "loop_gain_dc = $&gain_dc"

* TRANSIENT
save v(inp) v(inn) v(clk) v(q) v(qb) i(vdut) v(xdut.oa) v(xdut.ob)
tran 0.1n 1700n 0 0.2n

* REFERENCE LEVELS AT THE END OF AUTO-ZERO
meas tran u0 find v(inp) at=290n
meas tran vr0 find v(inn) at=290n

* DECISION SEQUENCE
* Overdrive at u in mV; q is checked 4 ns after each rising edge and again just before the next.
compose od values (-2) 1 (-1) 0.5 (-0.5) 250 (-0.5) (-250) 0.5 (-1) 1 (-0.5) 0.5 (-2) 2
let nd = length(od)
let half = vdd/2
let errors = 0
let k = 0
while k < nd
  let tr = 340n + 40n*k
  let ts = tr + 4n
  let th = tr + 39.5n
  let want = od[k] gt 0
  let qs = -1
  let qh = -1
  meas tran qs find v(q) at=$&ts
  meas tran qh find v(q) at=$&th
  let errors = errors + abs((qs gt half) - want) + abs((qh gt half) - want)
  let k = k + 1
end

* DELAY AT 1 MV
let tc1 = 0
let tq1 = 99
let tc2 = 0
let tqb2 = 99
meas tran tc1 when v(clk)=$&half rise=1 td=375n
meas tran tq1 when v(q)=$&half rise=1 td=375n
meas tran tc2 when v(clk)=$&half rise=1 td=415n
meas tran tqb2 when v(qb)=$&half rise=1 td=415n
let delay_ns = 1e9*max(tq1 - tc1, tqb2 - tc2)

* RAMP TRIP
* Edges every 10 ns from 1005 ns; the ideal crossing falls 5 ns before the 31st. The preamplifier
* output is read just before each edge, once the kick of the last one has settled, and its zero
* is interpolated between edges to resolve below the 1 mV step of the clocked trip. 68 edges
* find a trip up to 38 mV late, which the latch offset reaches across mismatch.
let trip_mv = 99
let pz_mv = 99
let ramp_errors = 0
let found = 0
let pfound = 0
let dprev = 0
let pprev = 0
let k = 0
while k < 68
  let te = 1005n + 10n*k
  let ts = te + 4n
  let tp = te - 0.1n
  let qs = -1
  meas tran qs find v(q) at=$&ts
  meas tran ue find v(inp) at=$&te
  meas tran re find v(inn) at=$&te
  meas tran pa find v(xdut.oa) at=$&tp
  meas tran pb find v(xdut.ob) at=$&tp
  let pe = pb - pa
  let dnow = (ue - u0) - (re - vr0)
  if qs gt half
    if found eq 0
      let trip_mv = 1e3*(dnow + dprev)/2
      let found = 1
    end
  else
    if found eq 1
      let ramp_errors = ramp_errors + 1
    end
  end
  if pe gt 0
    if pfound eq 0
      if k gt 0
        let pz_mv = 1e3*(dprev - pprev*(dnow - dprev)/(pe - pprev))
      end
      let pfound = 1
    end
  end
  let dprev = dnow
  let pprev = pe
  let k = k + 1
end

* SUPPLY CURRENT
meas tran iavg_ramp avg i(vdut) from=1005n to=1395n
meas tran iavg_int avg i(vdut) from=340n to=900n
let current_ua = -1e6*iavg_ramp
let current_int_ua = -1e6*iavg_int

* FIGURES
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "trip_mv = $&trip_mv"
echo "ramp_errors = $&ramp_errors"
echo "preamp_zero_mv = $&pz_mv"
echo "current_ua = $&current_ua"
echo "current_int_ua = $&current_int_ua"
.endc

.end
