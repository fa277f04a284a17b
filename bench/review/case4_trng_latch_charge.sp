Case 4: supply charge of the trng_meta_x1 latch on toggle and hold
* ==============================================================================
*  case4_trng_latch_charge.sp    Latch supply charge per cycle
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.include trng_meta_planned.inc
.temp 25
.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
*  Testbench
* ------------------------------------------------------------------------------

* Every window runs from one rising CLK edge to the next (10.1 ns, 20.1 ns, ...).
* The bits are 0, 0, 0, 1, 1, 0, 0, so after two warm-up windows R goes
* 0->0, 0->1, 1->1, 1->0 and 0->0 again. The second 0->0 follows a toggle,
* so its difference from the first is a history term of the latch.
* The applied offset changes only while CLK is high and forces the outcome.

.param offset = 5m

vdd   vdd 0 3.3
vclk  clk 0 pulse(3.3 0 5n 0.1n 0.1n 5n 10n)
vofs  x   eq pwl(0 {-offset}
+              30.3n {-offset}  30.4n {offset}
+              50.3n {offset}   50.4n {-offset})
xcell clk x x_n eq r r_n vdd 0 trng_meta_planned
cload_r   r   0 5f
cload_rn  r_n 0 5f

.ic v(r)=0 v(r_n)=3.3

* ------------------------------------------------------------------------------
*  Supply charge per window
* ------------------------------------------------------------------------------

.control
set num_threads = 1
setplot const
let charge = vector(10)*0
let level  = vector(10)*0
let pass   = 0

* same run at 5 ps and 2.5 ps maximum step
foreach maxstep 5p 2.5p
  tran 1p 70.1n 0 $maxstep
  meas tran q00        integ i(vdd) from=20.1n to=30.1n
  meas tran q01        integ i(vdd) from=30.1n to=40.1n
  meas tran q11        integ i(vdd) from=40.1n to=50.1n
  meas tran q10        integ i(vdd) from=50.1n to=60.1n
  meas tran q00_repeat integ i(vdd) from=60.1n to=70.1n
  meas tran r00        find v(r) at=30n
  meas tran r01        find v(r) at=40n
  meas tran r11        find v(r) at=50n
  meas tran r10        find v(r) at=60n
  meas tran r00_repeat find v(r) at=70n
  let charge[pass*5]   = -1e15*q00
  let charge[pass*5+1] = -1e15*q01
  let charge[pass*5+2] = -1e15*q11
  let charge[pass*5+3] = -1e15*q10
  let charge[pass*5+4] = -1e15*q00_repeat
  let level[pass*5]    = r00
  let level[pass*5+1]  = r01
  let level[pass*5+2]  = r11
  let level[pass*5+3]  = r10
  let level[pass*5+4]  = r00_repeat
  destroy all
  setplot const
  let pass = pass + 1
end

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------

let expected    = vector(10)*0
let expected[1] = 3.3
let expected[2] = 3.3
let expected[6] = 3.3
let expected[7] = 3.3
let bits_ok     = vecmax(abs(level - expected)) lt 0.33

let four        = charge[0,3]
let spread      = 100*(vecmax(four) - vecmin(four))/vecmax(four)
let excess      = (charge[1] + charge[3] - charge[0] - charge[2])/2
let history     = charge[4] - charge[0]
let halving     = vecmax(abs(charge[0,4] - charge[5,9]))
let q00         = charge[0]
let q01         = charge[1]
let q11         = charge[2]
let q10         = charge[3]
let q00_repeat  = charge[4]

echo "case4_q_00_fc              = $&q00"
echo "case4_q_01_fc              = $&q01"
echo "case4_q_11_fc              = $&q11"
echo "case4_q_10_fc              = $&q10"
echo "case4_q_00_repeat_fc       = $&q00_repeat"
echo "case4_spread_pct           = $&spread"
echo "case4_toggle_excess_fc     = $&excess"
echo "case4_history_00_fc        = $&history"
echo "case4_halving_change_fc    = $&halving"
echo "case4_bits_ok              = $&bits_ok"
.endc

.end
