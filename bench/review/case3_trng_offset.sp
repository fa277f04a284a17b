Case 3: offset of the trng_meta_x1 pair over mismatch against kT/C noise
* ==============================================================================
*  case3_trng_offset.sp    Offset of the trng pair over mismatch
* ==============================================================================

.lib cornerMOShv.lib mos_tt_mismatch
.include trng_meta_planned.inc
.temp 25

* Tolerances are tight because the bisection resolves tens of microvolts
* across two nodes that sit near 1.35 V.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear

* ------------------------------------------------------------------------------
*  Testbench
* ------------------------------------------------------------------------------

vdd   vdd 0 3.3
vclk  clk 0 pwl(0 3.3  0.3n 3.3  0.4n 0)
vofs  x   eq 0
xcell clk x x_n eq r r_n vdd 0 trng_meta_planned
cload_r   r   0 5f
cload_rn  r_n 0 5f

* Zero-valued differential source, used by the AC run that reads the
* capacitance across the pair.
iprobe x x_n dc 0 ac 1

.save v(x) v(x_n)

* ------------------------------------------------------------------------------
*  Monte Carlo over mismatch
* ------------------------------------------------------------------------------

.control
set num_threads = 1

* The parse before the control section draws from an unseeded generator, so
* every sample is taken from mc_source after the seed is set.
set rndseed = 4711
setseed 4711

setplot const
let samples      = 40
let bisect_steps = 12
let range        = 0.08
let vsupply      = 3.3
let boltzmann_t  = 1.380649e-23*298.15
let probe_freq   = 1e10
let offset       = vector(samples)*0
let cdiff        = vector(samples)*0
let ones_at_zero = 0
let unresolved   = 0
let at_edge      = 0
let sample       = 0

while sample lt samples
  mc_source
  setplot const

* capacitance across the pair, equalised
  ac lin 1 $&probe_freq $&probe_freq
  let admittance = 1/(v(x)-v(x_n))
  let cap = -imag(admittance)/(2*pi*$&probe_freq)
  set cap_text = "$&cap"
  destroy all
  setplot const
  let cdiff[sample] = $cap_text

* bisection on the applied offset
  let low  = -range
  let high = range
  let step = 0
  while step lt bisect_steps
    let middle = (low + high)/2
    alter vofs dc = $&middle
    tran 5p 2n 0 5p
    let diff = v(x)-v(x_n)
    let final = diff[length(diff)-1]
    set final_text = "$&final"
    destroy all
    setplot const
    let final = $final_text
    if step eq 0
      if final gt 0
        let ones_at_zero = ones_at_zero + 1
      end
    end
    if abs(final) lt vsupply/2
      let unresolved = unresolved + 1
      let low  = middle
      let high = middle
      let step = bisect_steps
    else
      if final gt 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
  end

* equalised differential voltage at the threshold
  let threshold = (low + high)/2
  if abs(threshold) gt range*0.99
    let at_edge = at_edge + 1
  end
  alter vofs dc = $&threshold
  op
  let settled = v(x)-v(x_n)
  set settled_text = "$&settled"
  destroy all
  setplot const
  let offset[sample] = $settled_text
  echo "sample $&sample threshold $&threshold offset $settled_text"
  let sample = sample + 1
end

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------

let offset_mean  = mean(offset)
let offset_sigma = sqrt(mean((offset - offset_mean)^2)*samples/(samples - 1))
let cdiff_mean   = mean(cdiff)
let ktc_diff     = sqrt(boltzmann_t/cdiff_mean)
let ktc_node     = sqrt(boltzmann_t/(2*cdiff_mean))
let beyond       = mean(abs(offset) gt 3*ktc_diff)
let beyond_twice = mean(abs(offset) gt 6*ktc_diff)
let ones_share   = ones_at_zero/samples

let out_mean     = offset_mean*1e3
let out_sigma    = offset_sigma*1e3
let out_max      = vecmax(abs(offset))*1e3
let out_cdiff    = cdiff_mean*1e15
let out_ktcd     = ktc_diff*1e3
let out_ktcn     = ktc_node*1e3
let out_ratio    = offset_sigma/ktc_diff

echo "case3_samples                = $&samples"
echo "case3_offset_mean_mv         = $&out_mean"
echo "case3_offset_sigma_mv        = $&out_sigma"
echo "case3_offset_max_abs_mv      = $&out_max"
echo "case3_cdiff_ff               = $&out_cdiff"
echo "case3_ktc_diff_mv            = $&out_ktcd"
echo "case3_ktc_node_mv            = $&out_ktcn"
echo "case3_sigma_over_ktc         = $&out_ratio"
echo "case3_beyond_3ktc_fraction   = $&beyond"
echo "case3_beyond_6ktc_fraction   = $&beyond_twice"
echo "case3_ones_share_zero_offset = $&ones_share"
echo "case3_unresolved_runs        = $&unresolved"
echo "case3_samples_at_range_edge  = $&at_edge"
.endc

.end
