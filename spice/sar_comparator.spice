* ------------------------------------------------------------------------------
* sar_comparator.spice  Double-tail latch comparator with PMOS input
* ------------------------------------------------------------------------------

.subckt sar_comparator inp inn clk outp outn vdda vssa

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* clk_buf drives the latch tail and clk_bar the first stage. The latch tail
* turns on one gate delay early, which is harmless because the pull-ups still
* hold the latch high until di rises.

* one minimum gate on the pin
xclk1n  clk_pre  clk      vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xclk1p  clk_pre  clk      vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* drives the latch tail and the next inverter
xclk2n  clk_buf  clk_pre  vssa  vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
xclk2p  clk_buf  clk_pre  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58

* drives the first-stage tail and reset switches
xclk3n  clk_bar  clk_buf  vssa  vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
xclk3p  clk_bar  clk_buf  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail, a switch that limits current at low common mode
xtail1  tail     clk_bar  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58

* Input pair at minimum-ish length because pfet_01v8 at L=1 conducts only
* 25 nA at ss, 0 C, 1.62 V with the gate at 0.75 V. W*L of 11 um2 gives a
* pair Vth sigma of 2.5 mV.
xinp    di_a     inp      tail  vdda  sky130_fd_pr__pfet_01v8  w=55    l=0.2   ad=15.95   as=15.95   pd=110.58  ps=110.58
xinn    di_b     inn      tail  vdda  sky130_fd_pr__pfet_01v8  w=55    l=0.2   ad=15.95   as=15.95   pd=110.58  ps=110.58

* reset to vssa, minimum to keep di light
xrsta   di_a     clk_bar  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xrstb   di_b     clk_bar  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Latch stage
* ------------------------------------------------------------------------------

* Pull-ups driven by di reset the latch high. They must stay stronger than
* the latch tail at the start of evaluation, otherwise the latch resolves
* before di carries the input. Area set for matching, 0.6 mV at the input.
xpula   lat_a    di_a     vdda  vdda  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74    as=1.74    pd=12.58   ps=12.58
xpulb   lat_b    di_b     vdda  vdda  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74    as=1.74    pd=12.58   ps=12.58

* cross-coupled PMOS, off while deciding, only holds the high side
xlatpa  lat_a    lat_b    vdda  vdda  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlatpb  lat_b    lat_a    vdda  vdda  sky130_fd_pr__pfet_01v8  w=1     l=0.3   ad=0.29    as=0.29    pd=2.58    ps=2.58

* cross-coupled NMOS, long and weak for matching, 0.5 mV at the input
xlatna  lat_a    lat_b    foot  vssa  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58
xlatnb  lat_b    lat_a    foot  vssa  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58

* weak tail delays regeneration until di has gained
xtail2  foot     clk_buf  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* set rises when inp is above inn, reset when it is below

xinvsn  set      lat_b    vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xinvsp  set      lat_b    vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xinvrn  reset    lat_a    vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xinvrp  reset    lat_a    vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------
* Cross-coupled NOR gates hold the decision through reset. The logic samples
* outp on the falling edge that also resets the latch stage, and without this
* hold the reset could clear the decision inside the flip-flop hold time.

* outp, nor of reset and outn, PMOS doubled for the series stack
xnorpn1 outp     reset    vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnorpn2 outp     outn     vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnorpp1 norp     reset    vdda  vdda  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
xnorpp2 outp     outn     norp  vdda  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94

* outn, nor of set and outp
xnornn1 outn     set      vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnornn2 outn     outp     vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xnornp1 norn     set      vdda  vdda  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
xnornp2 outn     outp     norn  vdda  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94

.ends sar_comparator
