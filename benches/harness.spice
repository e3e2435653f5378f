* ------------------------------------------------------------------------------
* harness.spice  Bench sources and source impedances of the macro
* ------------------------------------------------------------------------------
* A bench that includes this file drives inp_source, inn_source, rst_source
* and pd_source, and may replace the free-running clock_source.

.csparam supply    = {vdd}
.csparam reference = {vref}

* Integration tolerance of the converter runs. At 1e-4 every converter
* bench gives at slow the same codes as at 1e-5 (make convergence), while
* the default 1e-3 flips decisions on residuals under 0.4 LSB.
.param   tolerance = 1e-4
.csparam tolerance = {tolerance}

* KLU solves the converter runs in three quarters of the time of the default
* sparse solver, with the same codes. No converter bench runs .noise, which
* KLU does not serve.
.options klu

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vsupply_a  vdda        0 {vdd}
vsupply_d  vddd        0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

ibias_source  0     ibias 2u
ribias_source ibias 0     10meg
cibias_source ibias 0     1p

* ------------------------------------------------------------------------------
* Source impedances
* ------------------------------------------------------------------------------
rinput_p   inp_source   vinp  1k
rinput_n   inn_source   vinn  1k
rclock     clock_source clk   50
rreset     rst_source   rst_n 50
rpowerdown pd_source    pd    50

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xadc vdda 0 vddd 0 vref vinp vinn ibias clk rst_n pd
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc8
