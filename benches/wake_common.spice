* ------------------------------------------------------------------------------
* wake_common.spice  Stimulus and measurements of the wake benches
* ------------------------------------------------------------------------------
* The including deck defines t_release and drives rst_source and pd_source.

* ------------------------------------------------------------------------------
* Input and clock
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p   inp_source   0 {0.6 + differential / 2}
vinput_n   inn_source   0 {0.6 - differential / 2}
vclock     clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)

.csparam release = {t_release}

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which triples the
* timepoints; the analog default of 7 is restored.
set xtrtol=7
save v(xadc.sample) v(xadc.xcore.vcm) v(valid) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 7.8u 0 10n
let threshold = 0.5 * supply

* The first falling edge of sample ends the first tracking after release.
meas tran t_first_sample when v(xadc.sample)=$&threshold fall=1
meas tran vcm_first_sample_v find v(xadc.xcore.vcm) at=$&t_first_sample
let start_delay = (t_first_sample - release) * 1e6
echo "first_sample_us = $&start_delay"

compose codes values 0 0 0 0
let k = 1
repeat 4
  meas tran t_valid when v(valid)=$&threshold rise=$&k
  let t_read = t_valid + 20n
  let code = 0
  let bit = 0
  let weight = 1
  repeat 8
    meas tran level find v(dout$&bit) at=$&t_read
    let code = code + (level gt threshold) * weight
    let bit = bit + 1
    let weight = 2 * weight
  end
  let codes[k - 1] = code
  let k = k + 1
end

let first = codes[0]
let settled = codes[3]
let error = abs(first - settled)
echo "first_code = $&first"
echo "settled_code = $&settled"
echo "first_code_error_lsb = $&error"
.endc

