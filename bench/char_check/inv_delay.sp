hv_inv_x1 delay and cycle energy at one typ grid point
* ==============================================================================
*  inv_delay.sp    hv_inv_x1 delays and cycle energy, hand-written
* ==============================================================================

.lib cornerMOShv.lib mos_tt

* Found through the sourcepath, which the run folder's .spiceinit extends
* with the project root.
.include build/extracted/hv_inv_x1.spice

.temp 25
.options reltol=1e-4

* ------------------------------------------------------------------------------
*  Grid point of the typ tables
* ------------------------------------------------------------------------------

* The Liberty slew index is the 20-80 % time of a straight rail-to-rail
* ramp, so the full ramp lasts slew / 0.6.
.param supply           = 3.3
.param slew             = 0.2179n
.param load_capacitance = 0.03515p
.param load_factor      = 1
.param ramp             = {slew / 0.6}
.param rise_start       = 1n
.param fall_start       = 5n

* ------------------------------------------------------------------------------
*  Testbench
* ------------------------------------------------------------------------------

vdd   vdd 0 {supply}
va    a   0 pwl(0 0  {rise_start} 0  {rise_start + ramp} {supply}
+                {fall_start} {supply}  {fall_start + ramp} 0)
xinv  a y vdd 0 hv_inv_x1
cload y 0 {load_capacitance * load_factor}

.save v(a) v(y) i(vdd)

.control
set num_threads = 1

* ------------------------------------------------------------------------------
*  Delays and cycle energy at the table load
* ------------------------------------------------------------------------------

tran 1p 9n 0 2p

meas tran cell_rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
meas tran cell_fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1

* The window opens and closes with A low and Y settled high, so the charge
* held on every capacitor is the same at both ends.
meas tran charge_cycle integ i(vdd) from=0.5n to=9n
meas tran current_low  avg   i(vdd) from=0.6n to=0.95n
meas tran current_high avg   i(vdd) from=4.5n to=4.95n
meas tran a_rise_time  when  v(a)=1.65 rise=1
meas tran a_fall_time  when  v(a)=1.65 fall=1

let time_high      = a_fall_time - a_rise_time
let energy_leakage = -3.3 * (current_low * (8.5e-9 - time_high) + current_high * time_high)
let energy_cycle   = -3.3 * charge_cycle - energy_leakage
print energy_leakage
print energy_cycle

* ------------------------------------------------------------------------------
*  Cycle energy at twice the load
* ------------------------------------------------------------------------------

alterparam load_factor = 2
reset
tran 1p 9n 0 2p

meas tran charge_double integ i(vdd) from=0.5n to=9n
meas tran current_low  avg   i(vdd) from=0.6n to=0.95n
meas tran current_high avg   i(vdd) from=4.5n to=4.95n
meas tran a_rise_time  when  v(a)=1.65 rise=1
meas tran a_fall_time  when  v(a)=1.65 fall=1

let time_high             = a_fall_time - a_rise_time
let energy_leakage_double = -3.3 * (current_low * (8.5e-9 - time_high) + current_high * time_high)
let energy_cycle_double   = -3.3 * charge_double - energy_leakage_double
print energy_cycle_double
.endc

.end
