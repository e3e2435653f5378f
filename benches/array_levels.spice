array top-plate residuals of the 12 levels, real neighbours
* ------------------------------------------------------------------------------
* array_levels.spice  Array residuals at the twelve levels
* ------------------------------------------------------------------------------

.include spice/sar_sample_switch.spice
.include spice/sar_comparator.spice
.include spice/sar_plate_driver.spice
.include spice/sar_vcm_buffer.spice

* ------------------------------------------------------------------------------
* Levels and conversion timing
* ------------------------------------------------------------------------------
* Every level takes one 16-cycle conversion. The switches open on the falling
* edge of cycle 7 and plate pair k moves on the falling edge of cycle 14 - k,
* one pair a cycle as in the converter. The residual is read on the rising
* edge of cycle 15, 31 ns after plate pair 0 moved, where bit 0 is decided.
.func differential(code) {(code - 127.5) * 2.4 / 256}
.param c0 = 10   c1 = 140  c2 = 245  c3 = 115  c4 = 224  c5 = 94
.param c6 = 203  c7 = 73   c8 = 182  c9 = 52   c10 = 161 c11 = 31

.param period     = 62.5n
.param conversion = {16 * period}
.param edge       = 0.2n
.param change     = 5n

.func move(level, plate) {level * conversion + (14.5 - plate) * period}
.func release(level)     {(level + 1) * conversion}
.func bit(code, place)   {floor(code / pow(2, place)) - 2 * floor(code / pow(2, place + 1))}

* down = 1 for the control that sends the positive plate to vssa on a 1
.func asked(code, plate, down) {down * bit(code, plate + 1) + (1 - down) * (1 - bit(code, plate + 1))}

* ------------------------------------------------------------------------------
* Plate control source
* ------------------------------------------------------------------------------
* Stands for a logic output, 200 ps edges as the converter's bridges give.
.subckt plate_control out plate=6 down=1
vcontrol source 0 pwl(0 0
+ {move(0, plate)}  0 {move(0, plate) + edge}  {vdd * asked(c0, plate, down)}  {release(0)}  {vdd * asked(c0, plate, down)}  {release(0) + edge}  0
+ {move(1, plate)}  0 {move(1, plate) + edge}  {vdd * asked(c1, plate, down)}  {release(1)}  {vdd * asked(c1, plate, down)}  {release(1) + edge}  0
+ {move(2, plate)}  0 {move(2, plate) + edge}  {vdd * asked(c2, plate, down)}  {release(2)}  {vdd * asked(c2, plate, down)}  {release(2) + edge}  0
+ {move(3, plate)}  0 {move(3, plate) + edge}  {vdd * asked(c3, plate, down)}  {release(3)}  {vdd * asked(c3, plate, down)}  {release(3) + edge}  0
+ {move(4, plate)}  0 {move(4, plate) + edge}  {vdd * asked(c4, plate, down)}  {release(4)}  {vdd * asked(c4, plate, down)}  {release(4) + edge}  0
+ {move(5, plate)}  0 {move(5, plate) + edge}  {vdd * asked(c5, plate, down)}  {release(5)}  {vdd * asked(c5, plate, down)}  {release(5) + edge}  0
+ {move(6, plate)}  0 {move(6, plate) + edge}  {vdd * asked(c6, plate, down)}  {release(6)}  {vdd * asked(c6, plate, down)}  {release(6) + edge}  0
+ {move(7, plate)}  0 {move(7, plate) + edge}  {vdd * asked(c7, plate, down)}  {release(7)}  {vdd * asked(c7, plate, down)}  {release(7) + edge}  0
+ {move(8, plate)}  0 {move(8, plate) + edge}  {vdd * asked(c8, plate, down)}  {release(8)}  {vdd * asked(c8, plate, down)}  {release(8) + edge}  0
+ {move(9, plate)}  0 {move(9, plate) + edge}  {vdd * asked(c9, plate, down)}  {release(9)}  {vdd * asked(c9, plate, down)}  {release(9) + edge}  0
+ {move(10, plate)} 0 {move(10, plate) + edge} {vdd * asked(c10, plate, down)} {release(10)} {vdd * asked(c10, plate, down)} {release(10) + edge} 0
+ {move(11, plate)} 0 {move(11, plate) + edge} {vdd * asked(c11, plate, down)} {release(11)} {vdd * asked(c11, plate, down)} {release(11) + edge} 0)
rcontrol source out 50
.ends plate_control

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vsupply    vdda        0    {vdd}
vground    vssa        0    0
vreference vref_source 0    {vref}
rreference vref_source vref 100

ibias_source  0     ibias 2u
ribias_source ibias 0     10meg
cibias_source ibias 0     1p

* core vref decoupling, ten 32 x 31 um plates
xdecouple_0 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_1 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_2 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_3 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_4 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_5 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_6 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_7 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_8 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_9 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31

* ------------------------------------------------------------------------------
* Vcm buffer
* ------------------------------------------------------------------------------
* The converter's own buffer, awake, so that vcm has its real output
* impedance while plate charge flows through it. Its operating point starts
* vcm at 0.6 V, so no wake-up is simulated.
vpowerdown pd_source   0  0
rpowerdown pd_source   pd 50
vwake      wake_source 0  0
rwake      wake_source wake 50
xbuffer vref ibias pd wake vcm vdda vssa sar_vcm_buffer

* ------------------------------------------------------------------------------
* Inputs and sampling switches
* ------------------------------------------------------------------------------
* Level k is applied 5 ns after cycle 0 of conversion k, while the switches
* track, as in the converter's levels bench.
vinput_p inp_source 0 pwl(0 {0.6 + differential(c0) / 2}
+ {release(0) + change}  {0.6 + differential(c0) / 2}  {release(0) + change + edge}  {0.6 + differential(c1) / 2}
+ {release(1) + change}  {0.6 + differential(c1) / 2}  {release(1) + change + edge}  {0.6 + differential(c2) / 2}
+ {release(2) + change}  {0.6 + differential(c2) / 2}  {release(2) + change + edge}  {0.6 + differential(c3) / 2}
+ {release(3) + change}  {0.6 + differential(c3) / 2}  {release(3) + change + edge}  {0.6 + differential(c4) / 2}
+ {release(4) + change}  {0.6 + differential(c4) / 2}  {release(4) + change + edge}  {0.6 + differential(c5) / 2}
+ {release(5) + change}  {0.6 + differential(c5) / 2}  {release(5) + change + edge}  {0.6 + differential(c6) / 2}
+ {release(6) + change}  {0.6 + differential(c6) / 2}  {release(6) + change + edge}  {0.6 + differential(c7) / 2}
+ {release(7) + change}  {0.6 + differential(c7) / 2}  {release(7) + change + edge}  {0.6 + differential(c8) / 2}
+ {release(8) + change}  {0.6 + differential(c8) / 2}  {release(8) + change + edge}  {0.6 + differential(c9) / 2}
+ {release(9) + change}  {0.6 + differential(c9) / 2}  {release(9) + change + edge}  {0.6 + differential(c10) / 2}
+ {release(10) + change} {0.6 + differential(c10) / 2} {release(10) + change + edge} {0.6 + differential(c11) / 2})
vinput_n inn_source 0 pwl(0 {0.6 - differential(c0) / 2}
+ {release(0) + change}  {0.6 - differential(c0) / 2}  {release(0) + change + edge}  {0.6 - differential(c1) / 2}
+ {release(1) + change}  {0.6 - differential(c1) / 2}  {release(1) + change + edge}  {0.6 - differential(c2) / 2}
+ {release(2) + change}  {0.6 - differential(c2) / 2}  {release(2) + change + edge}  {0.6 - differential(c3) / 2}
+ {release(3) + change}  {0.6 - differential(c3) / 2}  {release(3) + change + edge}  {0.6 - differential(c4) / 2}
+ {release(4) + change}  {0.6 - differential(c4) / 2}  {release(4) + change + edge}  {0.6 - differential(c5) / 2}
+ {release(5) + change}  {0.6 - differential(c5) / 2}  {release(5) + change + edge}  {0.6 - differential(c6) / 2}
+ {release(6) + change}  {0.6 - differential(c6) / 2}  {release(6) + change + edge}  {0.6 - differential(c7) / 2}
+ {release(7) + change}  {0.6 - differential(c7) / 2}  {release(7) + change + edge}  {0.6 - differential(c8) / 2}
+ {release(8) + change}  {0.6 - differential(c8) / 2}  {release(8) + change + edge}  {0.6 - differential(c9) / 2}
+ {release(9) + change}  {0.6 - differential(c9) / 2}  {release(9) + change + edge}  {0.6 - differential(c10) / 2}
+ {release(10) + change} {0.6 - differential(c10) / 2} {release(10) + change + edge} {0.6 - differential(c11) / 2})
rinput_p inp_source vinp 1k
rinput_n inn_source vinn 1k

* Sample falls on the falling edge of cycle 7 and rises with cycle 0, through
* the core's two-inverter buffer, so the sampling edge has its real slope.
vsample sample_source 0 pulse({vdd} 0 {7.5 * period} {edge} {edge} {8.5 * period - edge} {conversion})
rsample sample_source sample 50

xsample1n sample_b     sample   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample1p sample_b     sample   vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsample2n sample_drive sample_b vssa vssa sky130_fd_pr__nfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsample2p sample_drive sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58

xswitch_p vinp top_p sample_drive vdda vssa sar_sample_switch
xswitch_n vinn top_n sample_drive vdda vssa sar_sample_switch

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarray top_p top_n bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vssa sar_cdac

* ------------------------------------------------------------------------------
* Comparator in reset
* ------------------------------------------------------------------------------
* Clock held low, so the array sees the reset-phase input capacitance.
vclock clock_source 0 0
rclock clock_source comp_clk 50
xcomparator top_p top_n comp_clk outp outn vdda vssa sar_comparator

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------
* The negative side takes the two controls swapped, as in the core.
xup6   up6   plate_control plate=6 down=0
xup5   up5   plate_control plate=5 down=0
xup4   up4   plate_control plate=4 down=0
xup3   up3   plate_control plate=3 down=0
xup2   up2   plate_control plate=2 down=0
xup1   up1   plate_control plate=1 down=0
xup0   up0   plate_control plate=0 down=0
xdown6 down6 plate_control plate=6 down=1
xdown5 down5 plate_control plate=5 down=1
xdown4 down4 plate_control plate=4 down=1
xdown3 down3 plate_control plate=3 down=1
xdown2 down2 plate_control plate=2 down=1
xdown1 down1 plate_control plate=1 down=1
xdown0 down0 plate_control plate=0 down=1

xdrive_p6 up6 down6 bp6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_p5 up5 down5 bp5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_p4 up4 down4 bp4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_p3 up3 down3 bp3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_p2 up2 down2 bp2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_p1 up1 down1 bp1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_p0 up0 down0 bp0 vref vcm vdda vssa sar_plate_driver weight=1

xdrive_n6 down6 up6 bn6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_n5 down5 up5 bn5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_n4 down4 up4 bn4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_n3 down3 up3 bn3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_n2 down2 up2 bn2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_n1 down1 up1 bn1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_n0 down0 up0 bn0 vref vcm vdda vssa sar_plate_driver weight=1

* ------------------------------------------------------------------------------
* Wire loads outside the array
* ------------------------------------------------------------------------------
* The core's estimates for the top-plate wire to the switch and comparator
* and for the driver wires to the array edge
cwire_top_p  top_p    vssa 15f
cwire_top_n  top_n    vssa 15f
cwire_bp6    bp6      vssa 40f
cwire_bp5    bp5      vssa 25f
cwire_bp4    bp4      vssa 15f
cwire_bp3    bp3      vssa 10f
cwire_bp2    bp2      vssa 8f
cwire_bp1    bp1      vssa 6f
cwire_bp0    bp0      vssa 5f
cwire_bn6    bn6      vssa 40f
cwire_bn5    bn5      vssa 25f
cwire_bn4    bn4      vssa 15f
cwire_bn3    bn3      vssa 10f
cwire_bn2    bn2      vssa 8f
cwire_bn1    bn1      vssa 6f
cwire_bn0    bn0      vssa 5f
cwire_vcm    vcm      vssa 60f
cwire_vref   vref     vssa 80f
cwire_outp   outp     vssa 5f
cwire_outn   outn     vssa 5f
cwire_clk    comp_clk vssa 5f
cwire_sample sample_drive vssa 10f

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
* At slow, reltol 1e-4 and 1e-5 gave every level within 0.001 LSB of each
* other on the extracted array (max_error_lsb 0.1049 and 0.1051).
.options reltol=1e-4

.control
set num_threads=1
save v(top_p) v(top_n)
tran 1n 11.95u 0 10n

let lsb    = 2.4 / 256
let period = 62.5n
let worst  = 0
compose codes values 10 140 245 115 224 94 203 73 182 52 161 31

let level = 0
repeat 12
  let code  = codes[level]
  let t_read = level * 16 * period + 15 * period
  meas tran top_p_read find v(top_p) at=$&t_read
  meas tran top_n_read find v(top_n) at=$&t_read

  * plate k moves with bit k + 1, a 1 taking the positive plate to vssa
  let ideal = (code - 127.5) * lsb
  let plate = 0
  repeat 7
    let decision = floor(code / 2^(plate + 1)) - 2 * floor(code / 2^(plate + 2))
    let ideal = ideal - (2 * decision - 1) * 2^plate * lsb
    let plate = plate + 1
  end

  let residual = (top_p_read - top_n_read) / lsb
  let error    = residual - ideal / lsb
  if abs(error) gt worst
    let worst = abs(error)
  end
  echo "level_{$&code}_error_lsb = $&error"
  let level = level + 1
end

echo "max_error_lsb = $&worst"
.endc

.end
