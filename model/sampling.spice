sampling through the analog core, tracking and hold steps
* ------------------------------------------------------------------------------
* sampling.spice  Sampling switch transfer for the converter model
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice

* The positive side starts at its negative peak with zero slope, so the
* operating point is already tracking. The first half period tracks the
* whole range, rising on top_p and falling on top_n. Over the next period
* the switches open for 20 ns every 60 ns, as the logic's output bridge
* drives sample (200 ps edges), so every level is held on a rising and on a
* falling slope. The sine spans 1.05 of full scale, so that the model's ramp
* (1.025 of full scale) stays inside the fitted range.
.param amplitude  = {0.6 * 1.05}
.param fin        = 875k
.param first_hold = 650n
.param spacing    = 60n
.param hold       = 20n

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vsupply_a  vdda        0 {vdd}
vreference vref_source 0 dc {vref} ac 1
rreference vref_source vref 100

ibias_source  0     ibias 2u
ribias_source ibias 0     10meg
cibias_source ibias 0     1p

* ------------------------------------------------------------------------------
* Input and controls
* ------------------------------------------------------------------------------
vinput_p inp_source 0 sin(0.6 {amplitude}  {fin} 0 0 -90)
vinput_n inn_source 0 sin(0.6 {-amplitude} {fin} 0 0 -90)
rinput_p inp_source vinp 1k
rinput_n inn_source vinn 1k

vsample   sample   0 pulse({vdd} 0 {first_hold} 200p 200p {hold - 200p} {spacing})
vcomp_clk comp_clk 0 0
vplates   plates   0 0
vvcm_pd   vcm_pd   0 0
vwake     wake     0 0

xcore vinp vinn vref ibias sample comp_clk
+ plates plates plates plates plates plates plates plates plates plates plates plates plates plates
+ vcm_pd wake outp outn vdda 0 sar_adc8_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
option reltol=1e-4 klu
save v(inp_source) v(inn_source) v(sample) v(xcore.top_p) v(xcore.top_n) i(vreference)
tran 0.5n 1.84u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata sampling_waves.txt v(inp_source) v(inn_source) v(sample) v(xcore.top_p) v(xcore.top_n)
+ i(vreference)

* Capacitance on vref, from its admittance at 100 MHz behind the 100 ohm
save v(vref) vreference#branch
ac lin 1 100meg 100meg
let admittance = -vreference#branch / v(vref)
let reference_decoupling_pf = real(imag(admittance) / (2 * pi * 100meg) * 1e12)
echo "reference_decoupling_pf = $&reference_decoupling_pf"
.endc

.end
