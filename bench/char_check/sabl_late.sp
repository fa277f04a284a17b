Late A rail into sabl_and2_x1, A to Y over two cycles
* ==============================================================================
*  sabl_late.sp    Late A rail to Y delay of sabl_and2_x1
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.include build/extracted/sabl_and2_x1.spice
.temp 25
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
*  Grid point and timeline
* ------------------------------------------------------------------------------

* slew and load sit on index_1 and index_2 of the A to Y cell_rise table,
* and load_yn on the smallest index_2 entry. sabl_late.py looks them up there.
.param vdd       = 3.3
.param slew      = 0.212n
.param load      = 0.02211p
.param load_yn   = 0.003482p

.param ramp      = {slew/0.6}
.param clk_start = 2n
.param clk_high  = 4n
.param period    = 10n
.param a_lag     = 0.3n
.param a_start   = {clk_start + ramp + a_lag}
.param a_high    = {clk_high - a_lag}

* ------------------------------------------------------------------------------
*  Testbench
* ------------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vclk  clk  0 pulse(0 {vdd} {clk_start} {ramp} {ramp} {clk_high} {period})
va    a    0 pulse(0 {vdd} {a_start}   {ramp} {ramp} {a_high}   {period})
va_n  a_n  0 0
vb    b    0 {vdd}
vb_n  b_n  0 0

xcell a a_n b b_n clk y y_n vdd 0 sabl_and2_x1
cy    y    0 {load}
cy_n  y_n  0 {load_yn}

.tran 1p {clk_start + 2*period} 0 10p

* ------------------------------------------------------------------------------
*  Measures
* ------------------------------------------------------------------------------

.meas tran delay_1   trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran delay_2   trig v(a) val={vdd/2} rise=2 targ v(y) val={vdd/2} rise=2
.meas tran y_start_1 find v(y) at={a_start}
.meas tran y_start_2 find v(y) at={a_start + period}
.meas tran y_end_1   find v(y) at={clk_start + ramp + clk_high}
.meas tran y_end_2   find v(y) at={clk_start + ramp + clk_high + period}
.meas tran yn_peak_1 max  v(y_n) from={clk_start}          to={clk_start + period}
.meas tran yn_peak_2 max  v(y_n) from={clk_start + period} to={clk_start + 2*period}

.end
