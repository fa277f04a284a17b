Case 5: trng_meta_x1 latch outputs while the pair resolves from mid-supply
* ==============================================================================
*  case5_trng_latch_glitch.sp    R and R_N glitch at latch enable
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.include trng_meta_planned.inc
.temp 25

* Tight tolerances keep the 0.1 mV offset well above the solver error.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear

* ------------------------------------------------------------------------------
*  Testbench
* ------------------------------------------------------------------------------

* R holds 1 from the previous cycle and the new bit is 1. A positive applied
* offset drives x high, which sets R again.

vdd   vdd 0 3.3
vclk  clk 0 pwl(0 3.3  1n 3.3  1.1n 0)
vofs  x   eq 0
xcell clk x x_n eq r r_n vdd 0 trng_meta_planned
cload_r   r   0 5f
cload_rn  r_n 0 5f

.ic v(r)=3.3 v(r_n)=0

* One gating gate and one latch gate outside the cell, enabled and driven from
* vstuck. Held at the equalised pair level they show what a pair that never
* resolves would do to R_N.
vstuck  stuck 0 1.65
xstuck_gate  stuck vdd    gate_out  vdd 0 trng_nand2
xstuck_latch gate_out vdd latch_out vdd 0 trng_nand2

* ------------------------------------------------------------------------------
*  Pair that never resolves
* ------------------------------------------------------------------------------

.control
set num_threads = 1
setplot const
let vsupply    = 3.3
let held       = vector(4)*0

op
let held[0] = v(x)
let level = held[0]
alter vstuck dc = $&level
op
let held[1] = v(gate_out)
let held[2] = 100*v(latch_out)/vsupply

* lowest held level that lifts the latch output by 10 percent of VDD
dc vstuck 0 3.3 5m
meas dc limit when v(latch_out)=0.33 cross=1
let held[3] = limit
destroy all
setplot const

* ------------------------------------------------------------------------------
*  Release with 1 mV and 0.1 mV
* ------------------------------------------------------------------------------

let applied    = vector(2)*0
let equalised  = vector(2)*0
let r_dip      = vector(2)*0
let rn_rise    = vector(2)*0
let resolve    = vector(2)*0
let bit        = vector(2)*0
let set_low    = vector(2)*0
let reset_low  = vector(2)*0
let applied[0] = 1e-3
let applied[1] = 1e-4
let run        = 0

while run lt 2
  let value = applied[run]
  alter vofs dc = $&value
  tran 1p 5n 0 5p
  let diff = v(x) - v(x_n)
  meas tran t_clk     when v(clk)=1.65 fall=1
  meas tran t_half    when diff=1.65 rise=1
  meas tran d_before  find diff at=0.99n
  meas tran r_min     min v(r) from=1n to=5n
  meas tran rn_max    max v(r_n) from=1n to=5n
  meas tran set_min   min v(xcell.set_n) from=1n to=5n
  meas tran reset_min min v(xcell.reset_n) from=1n to=5n
  meas tran r_end     find v(r) at=5n
  meas tran rn_end    find v(r_n) at=5n
  let equalised[run] = d_before
  let r_dip[run]     = 100*(vsupply - r_min)/vsupply
  let rn_rise[run]   = 100*rn_max/vsupply
  let resolve[run]   = t_half - t_clk
  let bit[run]       = (r_end gt 0.9*vsupply) & (rn_end lt 0.1*vsupply)
  let set_low[run]   = set_min
  let reset_low[run] = reset_min
  destroy all
  setplot const
  let run = run + 1
end

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------

let vd_1mv        = 1e3*equalised[0]
let vd_0p1mv      = 1e3*equalised[1]
let r_dip_1mv     = r_dip[0]
let r_dip_0p1mv   = r_dip[1]
let rn_rise_1mv   = rn_rise[0]
let rn_rise_0p1mv = rn_rise[1]
let set_1mv       = set_low[0]
let set_0p1mv     = set_low[1]
let reset_1mv     = reset_low[0]
let reset_0p1mv   = reset_low[1]
let tres_1mv      = 1e12*resolve[0]
let tres_0p1mv    = 1e12*resolve[1]
let metastable    = held[0]
let stuck_gate    = held[1]
let stuck_out     = held[2]
let stuck_limit   = held[3]
let stuck_margin  = 1e3*(held[3] - held[0])
let bits_ok       = bit[0] & bit[1]

* larger of the two, because the control language has no two-argument max
let dip_worst     = vecmax(r_dip)
let rise_worst    = vecmax(rn_rise)
let excursion     = dip_worst + (rise_worst - dip_worst)*(rise_worst gt dip_worst)

echo "case5_vd_equalised_1mv_mv      = $&vd_1mv"
echo "case5_vd_equalised_0p1mv_mv    = $&vd_0p1mv"
echo "case5_r_dip_1mv_pct            = $&r_dip_1mv"
echo "case5_rn_rise_1mv_pct          = $&rn_rise_1mv"
echo "case5_r_dip_0p1mv_pct          = $&r_dip_0p1mv"
echo "case5_rn_rise_0p1mv_pct        = $&rn_rise_0p1mv"
echo "case5_set_n_min_1mv_v          = $&set_1mv"
echo "case5_reset_n_min_1mv_v        = $&reset_1mv"
echo "case5_set_n_min_0p1mv_v        = $&set_0p1mv"
echo "case5_reset_n_min_0p1mv_v      = $&reset_0p1mv"
echo "case5_tres_1mv_ps              = $&tres_1mv"
echo "case5_tres_0p1mv_ps            = $&tres_0p1mv"
echo "case5_worst_excursion_pct      = $&excursion"
echo "case5_pair_equalised_v         = $&metastable"
echo "case5_gate_at_metastable_v     = $&stuck_gate"
echo "case5_latch_at_metastable_pct  = $&stuck_out"
echo "case5_stuck_level_limit_v      = $&stuck_limit"
echo "case5_stuck_margin_mv          = $&stuck_margin"
echo "case5_bits_ok                  = $&bits_ok"
.endc

.end
