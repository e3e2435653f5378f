sampling switch capacitance on out while open
* ------------------------------------------------------------------------------
* switch_off.spice  Open sampling-switch capacitance on out
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

vsample sample_source 0 0
rsample sample_source sample 50

* ------------------------------------------------------------------------------
* Switches under test
* ------------------------------------------------------------------------------
* in sits at mid-scale behind the 1 kohm source, and out is held at the low
* end, mid-scale and the high end of the top-plate swing. The current of each
* out source at 1 MHz gives the capacitance that the top plate sees.
vin_source in_source 0 0.6

rin_low  in_source in_low  1k
rin_mid  in_source in_mid  1k
rin_high in_source in_high 1k

vout_low  out_low  0 dc 0.05 ac 1
vout_mid  out_mid  0 dc 0.6  ac 1
vout_high out_high 0 dc 1.15 ac 1

xswitch_low  in_low  out_low  sample vdda vssa sar_sample_switch
xswitch_mid  in_mid  out_mid  sample vdda vssa sar_sample_switch
xswitch_high in_high out_high sample vdda vssa sar_sample_switch

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vout_low#branch vout_mid#branch vout_high#branch
ac lin 1 1meg 1meg

let scale     = 1e15 / (2 * pi * 1meg)
let coff_low  = real(imag(-vout_low#branch) * scale)
let coff_mid  = real(imag(-vout_mid#branch) * scale)
let coff_high = real(imag(-vout_high#branch) * scale)
let coff      = max(coff_low, max(coff_mid, coff_high))

echo "coff_low_ff = $&coff_low"
echo "coff_mid_ff = $&coff_mid"
echo "coff_high_ff = $&coff_high"
echo "coff_ff = $&coff"
.endc

.end
