wur_comparator input offset by bisection on the first decision

.param vcm_low=0.12 vcm_high=0.45
.option method=gear reltol=1e-4 gmin=1e-15     ; gmin: timestep failures at the clock edge otherwise
.csparam half={vdd/2}
.csparam vcm_low={vcm_low}
.csparam vcm_high={vcm_high}

* SUPPLY, CLOCK AND ENABLE
vdd vdd 0 {vdd}
vclk_src clk_src 0 pulse({vdd} 0 1u 1n 1n 499n 2u)
xclk_drive clk clk_src vdd 0 sg13g2_inv_1
ven_src en_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xen_drive comp_en en_src vdd 0 sg13g2_inv_1
cwclk clk 0 5f          ; clock and enable wiring
cwen comp_en 0 5f

* INPUTS
* the control loop moves each pair of sources by alter
vlp src_lp 0 {vcm_low}
vln src_ln 0 {vcm_low}
vhp src_hp 0 {vcm_high}
vhn src_hn 0 {vcm_high}
rlp src_lp inp_low 300k
rln src_ln inn_low 300k
rhp src_hp inp_high 300k
rhn src_hn inn_high 300k
clp inp_low 0 50f
cln inn_low 0 50f
chp inp_high 0 50f
chn inn_high 0 50f

* DEVICES UNDER TEST
xlow vdd 0 inp_low inn_low clk comp_en dout_low wur_comparator
xhigh vdd 0 inp_high inn_high clk comp_en dout_high wur_comparator
cfl dout_low 0 5f
cfh dout_high 0 5f

.control
save v(dout_low) v(dout_high)
* BISECTION
* 14 steps over +/-40 mV leave 5 uV; a high dout moves the trial down
let low_lo = -40m
let low_hi = 40m
let high_lo = -40m
let high_hi = 40m
let step = 0
while step < 14
  let try_low = (low_lo + low_hi)/2
  let try_high = (high_lo + high_hi)/2
  let half_diff = try_low/2
  let lp = vcm_low + half_diff
  let ln = vcm_low - half_diff
  alter vlp dc = $&lp
  alter vln dc = $&ln
  let half_diff = try_high/2
  let hp = vcm_high + half_diff
  let hn = vcm_high - half_diff
  alter vhp dc = $&hp
  alter vhn dc = $&hn
  tran 0.2n 1.4u 0 1n
  meas tran level_low find v(dout_low) at=1.4u
  meas tran level_high find v(dout_high) at=1.4u
  if level_low > half
    let low_hi = try_low
  else
    let low_lo = try_low
  end
  if level_high > half
    let high_hi = try_high
  else
    let high_lo = try_high
  end
  let step = step + 1
end
let offset_low_mv = 1e3*(low_lo + low_hi)/2
let offset_high_mv = 1e3*(high_lo + high_hi)/2
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
.endc

.end
