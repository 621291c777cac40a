ramp generator slope, trim and linearity

* SUPPLIES AND REFERENCES
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
iiref vdd iref dc 5u
rsrc vdd iref 1g
vref nref 0 0.85
rref nref vramp 200
cref vramp 0 10p

* BLOCKS
xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias
xramp out vramp rst run t6 t5 t4 t3 t2 t1 t0 ib_ramp vddr 0 ramp

* LOADS
cload out 0 40f                 $ comparator input once its auto-zero has opened
xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* CONTROLS
.param code=64
* Reset from the operating point until 100 ns, release, run from 200 ns for 1.32 us.
vrst rst 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
vrun run 0 pulse(0 {vdd} 200n 100p 100p 1.32u 10u)
vt6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

.control
set num_threads=1
save out vdd#branch vddr#branch
let slopes = vector(10)*0
let n = 0
foreach c 0 127 64 1 2 4 8 16 32
  alterparam code=$c
  reset
  tran 0.5n 1.55u
  meas tran v_pre find v(out) at=199n
  meas tran v_a find v(out) at=220n
  meas tran v_b find v(out) at=1500n
  meas tran i_r avg vddr#branch from=220n to=1500n
  meas tran i_b avg vdd#branch from=220n to=1500n
  let slope = (v_a - v_b)/128*1000
  let slopes[n] = slope
  let n = n + 1
  let ped = (v_a + (v_a - v_b)*20/1280 - v_pre)*1000
  if $c = 0
    set slope_t0 = $&slope
  end
  if $c = 127
    set slope_t127 = $&slope
  end
  if $c = 64
    set slope_t64 = $&slope
    set pedestal_mv = $&ped
    let ramp_vdd_ua = -i_r*1e6
    let bias_vdd_ua = -i_b*1e6
    set ramp_vdd_ua = $&ramp_vdd_ua
    set bias_vdd_ua = $&bias_vdd_ua
    let worst = 0
    let k = 0
    while k < 129
      let tk = 220e-9 + k*10e-9
      meas tran vk find v(out) at=$&tk
      let dev = abs(vk - (v_a - (v_a - v_b)*k/128))
      if dev > worst
        let worst = dev
      end
      let k = k + 1
    end
    let nonlin_pct = worst/(v_a - v_b)*100
    set nonlin_pct = $&nonlin_pct
  end
  echo "code $c slope $&slope pedestal $&ped"
end
let span_ratio = $slope_t127/$slope_t0

* BIT WEIGHTS
* Each bit's weight in trim steps, from the slope with that bit alone set. The code-to-code
* step at each major transition is the bit's weight less all lower weights.
let step = (slopes[1] - slopes[0])/127
let weights = vector(7)*0
let weights[6] = (slopes[2] - slopes[0])/step
let bit = 0
while bit < 6
  let weights[bit] = (slopes[bit + 3] - slopes[0])/step
  let bit = bit + 1
end
let bit_error_steps = 0
let least_step = 99
let lower = 0
let bit = 0
while bit < 7
  let deviation = abs(weights[bit] - 2^bit)
  if deviation > bit_error_steps
    let bit_error_steps = deviation
  end
  let transition = weights[bit] - lower
  if transition < least_step
    let least_step = transition
  end
  let lower = lower + weights[bit]
  let weight = weights[bit]
  echo "note: bit $&bit weighs $&weight steps"
  let bit = bit + 1
end
echo "slope_t0_mv_per_count = $slope_t0"
echo "slope_t64_mv_per_count = $slope_t64"
echo "slope_t127_mv_per_count = $slope_t127"
echo "span_ratio = $&span_ratio"
echo "nonlin_pct = $nonlin_pct"
echo "pedestal_mv = $pedestal_mv"
echo "ramp_vdd_ua = $ramp_vdd_ua"
echo "bias_vdd_ua = $bias_vdd_ua"
echo "bit_error_steps = $&bit_error_steps"
echo "least_step = $&least_step"
.endc
.end
