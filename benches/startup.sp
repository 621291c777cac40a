bias, ramp and OTA start-up from zero: ramp slope and OTA current 2 us after the supply edge against 20 us

* SUPPLY AND REFERENCES
* Every source rises with the supply over 100 ns, and the supply comes through 0.5 Ohm.
vsup vdd_src 0 pwl(0 0 100n {vdd})
rsup vdd_src vdd 0.5
cdec vdd 0 100p
iiref vdd iref pwl(0 0 100n 5u)
riref vdd iref 20meg
vvramp vramp_src 0 pwl(0 0 100n 0.85)
rvramp vramp_src vramp 50
cvramp vramp 0 20p
vvu0 u0_src 0 pwl(0 0 100n 0.55)
rvu0 u0_src u0 50

* BLOCKS
xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias
xramp ramp vramp rst run vdd 0 0 0 0 0 0 ib_ramp vdd 0 ramp
xcmp u0 ramp 0 az q qb ib_cmp vdd 0 comparator
xwr ramp 0 cparasitic c=10f
* The OTA as a follower of u0 into 1 pF, on a supply of its own so that its current can be read.
vota vdd vdd_ota 0
xota u0 out out ib_ota vdd_ota 0 ota
cout out 0 1p

* CONTROLS
* Trim 64. The ramp is held at vramp from power-up, runs for 132 counts at 2 us, is reset
* again and runs at 20 us. The comparator's auto-zero opens 10 ns before each run.
vrst rst 0 pwl(0 0 100n {vdd} 1950n {vdd} 1950.1n 0 3330n 0 3330.1n {vdd} 19950n {vdd} 19950.1n 0)
vrun run 0 pwl(0 0 2000n 0 2000.1n {vdd} 3320n {vdd} 3320.1n 0 20000n 0 20000.1n {vdd} 21320n {vdd} 21320.1n 0)
vaz az 0 pwl(0 0 100n {vdd} 1990n {vdd} 1990.1n 0 3330n 0 3330.1n {vdd} 19990n {vdd} 19990.1n 0)

.control
set num_threads=1
save ramp xramp.gp xramp.vcp out u0 vota#branch
tran 1n 21.4u 0 5n uic
wrdata startup.txt v(ramp) v(xramp.gp) v(xramp.vcp)

* SLOPES
* In mV per 10 ns count, over the 128 counts that start 20 ns after run rises.
meas tran early_a find v(ramp) at=2020n
meas tran early_b find v(ramp) at=3300n
meas tran late_a find v(ramp) at=20020n
meas tran late_b find v(ramp) at=21300n
let slope_2us = (early_a - early_b)/128*1000
let slope_20us = (late_a - late_b)/128*1000
let slope_error_pct = 100*abs(slope_2us/slope_20us - 1)
echo "slope_2us = $&slope_2us"
echo "slope_20us = $&slope_20us"
echo "slope_error_pct = $&slope_error_pct"

* OTA
* Its supply current and its follower error at 2 us against 20 us; an OTA that rests with its
* bias off draws little and leaves out far from u0.
meas tran ota_early find i(vota) at=2000n
meas tran ota_late find i(vota) at=20000n
meas tran out_early find v(out) at=2000n
meas tran u0_early find v(u0) at=2000n
let ota_current_ua = ota_late*1e6
let ota_current_error_pct = 100*abs(ota_early/ota_late - 1)
let ota_follower_mv = 1000*abs(out_early - u0_early)
echo "ota_current_ua = $&ota_current_ua"
echo "ota_current_error_pct = $&ota_current_error_pct"
echo "ota_follower_mv = $&ota_follower_mv"
.endc
.end
