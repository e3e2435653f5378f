comparator input capacitance while evaluating and in reset
* ------------------------------------------------------------------------------
* comparator_cin.spice  Comparator input capacitance in both clock phases
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param rsrc   = 100
.param carray = 9.7p
.param cm     = 0.6
.param bump   = 10m
.param cmeter = 1p

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vssa   vssa  0  0

vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

* ------------------------------------------------------------------------------
* Comparators under test
* ------------------------------------------------------------------------------
* Two comparators share the clock, and only xstep sees a 10 mV step on inp (up
* during evaluation, back down in reset). The charge into its pin less that of
* xref, over the node step, gives the capacitance with clock kickback removed.
.subckt comparator_cell clk vdda vssa outp outn inp_node ipin step=0
vinp   inp_src   vssa  pwl(0 {cm}  {start+period+8n} {cm}  {start+period+9n} {cm+step}
+                            {start+1.5*period+6n} {cm+step}  {start+1.5*period+7n} {cm})
vinn   inn_src   vssa  {cm}
rinp   inp_src   inp_node  {rsrc}
rinn   inn_src   inn       {rsrc}
cinp   inp_node  vssa  {carray}
cinn   inn       vssa  {carray}

* ammeter at the pin, its charge held on cmeter
vpin   inp_node  inp   0
bpin   0  ipin  i = i(vpin)
cpin   ipin  0  {cmeter}

xdut   inp inn clk outp outn vdda vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends comparator_cell

xref   clk vdda vssa outp_ref  outn_ref  node_ref  charge_ref   comparator_cell step=0
xstep  clk vdda vssa outp_step outn_step node_step charge_step  comparator_cell step={bump}

.save v(node_ref) v(node_step) v(charge_ref) v(charge_step)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 25p 140n

.control
set num_threads=1
run
linearize v(node_ref) v(node_step) v(charge_ref) v(charge_step)

let step   = 25p
let start  = 10n
let period = 62.5n
let vref   = v(node_ref)
let vstep  = v(node_step)
let qref   = 1p * v(charge_ref)
let qstep  = 1p * v(charge_step)

* windows clear of the clock edges, evaluation then reset
let eval_from  = floor((start + period + 7n) / step)
let eval_to    = floor((start + 1.5 * period - 2n) / step)
let reset_from = floor((start + 1.5 * period + 5n) / step)
let reset_to   = floor((start + 2 * period - 2n) / step)

let dq = (qstep[eval_to] - qstep[eval_from]) - (qref[eval_to] - qref[eval_from])
let dv = (vstep[eval_to] - vstep[eval_from]) - (vref[eval_to] - vref[eval_from])
let cin_eval_ff = 1e15 * dq / dv

let dq = (qstep[reset_to] - qstep[reset_from]) - (qref[reset_to] - qref[reset_from])
let dv = (vstep[reset_to] - vstep[reset_from]) - (vref[reset_to] - vref[reset_from])
let cin_reset_ff = 1e15 * dq / dv

echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_reset_ff = $&cin_reset_ff"
.endc

.end
