comparator input capacitance of inp against inn in both clock phases
* ------------------------------------------------------------------------------
* comparator_cin_match.spice  Input capacitance of both comparator inputs
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param rsrc   = 100
.param carray = 9.7p
.param cm     = 0.6
.param held   = 5m
.param bump   = 10m
.param cmeter = 1p

vdda   vdda  0  {vdd}
vssa   vssa  0  0

vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

* ------------------------------------------------------------------------------
* Comparator cell
* ------------------------------------------------------------------------------
* A held difference of polarity sign sets each decision. With side 1 the cell
* steps inp by step, up during evaluation and back down in reset, and with
* side -1 it steps inn. Ammeters at both pins hold their charge on cmeter,
* whose 1 Tohm leak only gives the operating point a path.
.subckt comparator_cell clk vdda vssa node_p node_n charge_p charge_n sign=1 side=1 step=0
vinp   inp_src  vssa  pwl(0 {cm+sign*held/2}  {start+period+8n} {cm+sign*held/2}
+                         {start+period+9n} {cm+sign*held/2+step*(1+side)/2}
+                         {start+1.5*period+6n} {cm+sign*held/2+step*(1+side)/2}
+                         {start+1.5*period+7n} {cm+sign*held/2})
vinn   inn_src  vssa  pwl(0 {cm-sign*held/2}  {start+period+8n} {cm-sign*held/2}
+                         {start+period+9n} {cm-sign*held/2+step*(1-side)/2}
+                         {start+1.5*period+6n} {cm-sign*held/2+step*(1-side)/2}
+                         {start+1.5*period+7n} {cm-sign*held/2})
rinp   inp_src  node_p  {rsrc}
rinn   inn_src  node_n  {rsrc}
cinp   node_p   vssa  {carray}
cinn   node_n   vssa  {carray}

vpin_p node_p  inp  0
vpin_n node_n  inn  0
bpin_p 0  charge_p  i = i(vpin_p)
bpin_n 0  charge_n  i = i(vpin_n)
cpin_p charge_p  0  {cmeter}
cpin_n charge_n  0  {cmeter}
rpin_p charge_p  0  1T
rpin_n charge_n  0  1T

xdut   inp inn clk outp outn vdda vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends comparator_cell

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* inp is measured while inp wins and inn while inn wins, so that both sides
* are seen in the same state of their own half. Each stepped cell has an
* unstepped twin whose charge takes the clock kickback out.
xrefp   clk vdda vssa rp_p rp_n rq_p rq_n  comparator_cell sign=1  side=1  step=0
xstepp  clk vdda vssa sp_p sp_n sq_p sq_n  comparator_cell sign=1  side=1  step={bump}
xrefn   clk vdda vssa rn_p rn_n rm_p rm_n  comparator_cell sign=-1 side=-1 step=0
xstepn  clk vdda vssa sn_p sn_n sm_p sm_n  comparator_cell sign=-1 side=-1 step={bump}

.save v(rp_p) v(sp_p) v(rq_p) v(sq_p) v(rn_n) v(sn_n) v(rm_n) v(sm_n)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 25p 140n

.control
set num_threads=1
run
linearize v(rp_p) v(sp_p) v(rq_p) v(sq_p) v(rn_n) v(sn_n) v(rm_n) v(sm_n)

let step   = 25p
let start  = 10n
let period = 62.5n

* windows clear of the clock edges, evaluation then reset
let eval_from  = floor((start + period + 7n) / step)
let eval_to    = floor((start + 1.5 * period - 2n) / step)
let reset_from = floor((start + 1.5 * period + 5n) / step)
let reset_to   = floor((start + 2 * period - 2n) / step)

let vref = v(rp_p)
let vstep = v(sp_p)
let qref = 1p * v(rq_p)
let qstep = 1p * v(sq_p)
let dq = (qstep[eval_to] - qstep[eval_from]) - (qref[eval_to] - qref[eval_from])
let dv = (vstep[eval_to] - vstep[eval_from]) - (vref[eval_to] - vref[eval_from])
let cin_p_eval_ff = 1e15 * dq / dv
let dq = (qstep[reset_to] - qstep[reset_from]) - (qref[reset_to] - qref[reset_from])
let dv = (vstep[reset_to] - vstep[reset_from]) - (vref[reset_to] - vref[reset_from])
let cin_p_reset_ff = 1e15 * dq / dv

let vref = v(rn_n)
let vstep = v(sn_n)
let qref = 1p * v(rm_n)
let qstep = 1p * v(sm_n)
let dq = (qstep[eval_to] - qstep[eval_from]) - (qref[eval_to] - qref[eval_from])
let dv = (vstep[eval_to] - vstep[eval_from]) - (vref[eval_to] - vref[eval_from])
let cin_n_eval_ff = 1e15 * dq / dv
let dq = (qstep[reset_to] - qstep[reset_from]) - (qref[reset_to] - qref[reset_from])
let dv = (vstep[reset_to] - vstep[reset_from]) - (vref[reset_to] - vref[reset_from])
let cin_n_reset_ff = 1e15 * dq / dv

let eval_difference_ff = cin_p_eval_ff - cin_n_eval_ff
let reset_difference_ff = cin_p_reset_ff - cin_n_reset_ff
let cin_mismatch_ff = abs(eval_difference_ff)
if abs(reset_difference_ff) > cin_mismatch_ff
  let cin_mismatch_ff = abs(reset_difference_ff)
end

echo "cin_p_eval_ff = $&cin_p_eval_ff"
echo "cin_n_eval_ff = $&cin_n_eval_ff"
echo "cin_p_reset_ff = $&cin_p_reset_ff"
echo "cin_n_reset_ff = $&cin_n_reset_ff"
echo "eval_difference_ff = $&eval_difference_ff"
echo "reset_difference_ff = $&reset_difference_ff"
echo "cin_mismatch_ff = $&cin_mismatch_ff"
.endc

.end
