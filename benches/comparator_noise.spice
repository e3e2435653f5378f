comparator input-referred noise, a .noise estimate of one decision
* ------------------------------------------------------------------------------
* comparator_noise.spice  Comparator input-referred noise estimate
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate. The first stage is an
* integrate-and-dump amplifier: during the window T from the release of its
* reset to the moment the latch leaves its reset level, the pair integrates
* gm * vin and its own current noise onto the two first-stage outputs. The
* transient comparator below gives T, and the first-stage output level at
* four instants spread evenly over the window. A second comparator is held in
* evaluation (clock high, inputs at 0.6 V) with its first-stage outputs forced
* to each of those levels by sources through which the short-circuit
* differential noise current is read. With S the window average of that
* current density and Gm the window average of the pair's differential
* transconductance, the input-referred noise is the integral of S / Gm^2
* over 1 kHz to the window's noise bandwidth 1 / (2 T). The latch's own
* noise is left out, because it acts after the gain of the first stage.

.param period = 62.5n
.param start  = 10n
.param delta  = 2.3m
.param rsrc   = 500
.param carray = 9.7p
.param cm     = 0.6

* Noise below 1 kHz drifts more slowly than a record of 1000 conversions and
* reads as offset, so the band starts there.
.csparam flow   = 1k
.csparam period = {period}
.csparam start  = {start}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vssa   vssa  0  0

vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

* ------------------------------------------------------------------------------
* Integration window
* ------------------------------------------------------------------------------
* 2.3 mV from the array's capacitance, the decision load on the outputs
vinp   inp_src  vssa  {cm+delta/2}
vinn   inn_src  vssa  {cm-delta/2}
rinp   inp_src  inp   {rsrc}
rinn   inn_src  inn   {rsrc}
cinp   inp      vssa  {carray}
cinn   inn      vssa  {carray}

xtran  inp inn clk outp outn vdda vssa  sar_comparator

cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* First stage held in evaluation
* ------------------------------------------------------------------------------
* The forcing sources land on the first-stage outputs inside the cell. hsense
* turns their differential current into volts (1 V per A) for .noise.
vclk_hold  clk_hold  vssa  {vdd}
vcm_hold   cm_hold   vssa  {cm}
vdiff      inp_hold  cm_hold  dc 0 ac 1

xhold  inp_hold cm_hold clk_hold outp_hold outn_hold vdda vssa  sar_comparator

vforce_a  xhold.di_a  vssa  0
vforce_b  xhold.di_b  vssa  0
hsense    sense  vssa  poly(2) vforce_a vforce_b 0 1 -1

* KLU gives wrong .noise results, so the sparse solver is used
.options klu=0

.control
set num_threads=1
save v(vdda) v(xtran.clk_bar) v(xtran.di_a) v(xtran.di_b) v(xtran.lat_a) v(xtran.lat_b)
tran 10p 80n

* ------------------------------------------------------------------------------
* Window of the second decision
* ------------------------------------------------------------------------------
* The window opens when clk_bar releases the first-stage reset and closes
* when the latch common mode has fallen 10 percent of vdda from its reset
* level, where regeneration takes over from the first stage. Every measure
* feeds a later line, so one that fails voids the run.
linearize v(vdda) v(xtran.clk_bar) v(xtran.di_a) v(xtran.di_b) v(xtran.lat_a) v(xtran.lat_b)
set window_plot = $curplot
let step     = 10p
let supply   = v(vdda)[0]
let half     = supply / 2
let release  = supply * 0.9
let first_cm = (v(xtran.di_a) + v(xtran.di_b)) / 2
let latch_cm = (v(xtran.lat_a) + v(xtran.lat_b)) / 2
let edge     = start + period - 1n
meas tran t_open  when v(xtran.clk_bar)=half fall=1 from=edge > /dev/null
meas tran t_close when latch_cm=release fall=1 from=t_open > /dev/null
meas tran v_trip  find first_cm at=t_close > /dev/null

let window    = t_close - t_open
let bandwidth = 1 / (2 * window)
let integration_ns      = window * 1e9
let noise_bandwidth_mhz = bandwidth / 1e6
echo "integration_ns = $&integration_ns"
echo "noise_bandwidth_mhz = $&noise_bandwidth_mhz"
echo "trip_level_v = $&v_trip"

* ------------------------------------------------------------------------------
* Noise and transconductance over the window
* ------------------------------------------------------------------------------
* Sums are kept as text, because every analysis opens a plot of its own.
set band_top = "$&bandwidth"
delete all
set gm_sum = 0
set power_sum = 0
foreach quarter 0 1 2 3
  setplot $window_plot
  let index = floor((t_open - time[0] + ($quarter + 0.5) * window / 4) / step)
  let level = first_cm[index]
  alter vforce_a dc = $&level
  alter vforce_b dc = $&level

  ac lin 1 1meg 1meg
  let gm = abs(v(sense))
  set gm_sum = "$gm_sum + $&gm"

  noise v(sense) vdiff dec 20 $&flow $band_top
  set power_sum = "$power_sum + $&onoise_total^2"
end

* ------------------------------------------------------------------------------
* Input-referred figure
* ------------------------------------------------------------------------------
setplot $window_plot
let gm_mean      = ($gm_sum) / 4
let power_mean   = ($power_sum) / 4
let noise_uv_rms = 1e6 * sqrt(power_mean) / gm_mean
let pair_gm_us   = 1e6 * gm_mean
echo "pair_gm_us = $&pair_gm_us"
echo "noise_uv_rms = $&noise_uv_rms"
.endc

.end
