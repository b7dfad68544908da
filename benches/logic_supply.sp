* calibration logic supply current, routed gate netlist
.include build/flow/postherm_cal_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/line_drivers.spice

* The logic is static CMOS, so its charge per clock cycle does not depend on the clock rate. A
* 1 MHz clock reaches the run state in 40 us, and each state's leakage is read with the clock
* stopped.
.param tclk=1u tstart=5u reset_cycles=2 run_cycles=3 tsettle=2u twindow=3u
.param pulses={reset_cycles+29+run_cycles}
.param trelease={tstart+reset_cycles*tclk-tclk/4}
.param tstop={tstart+pulses*tclk+tsettle+twindow}
.csparam stop={tstop}

* logic supply, and the line drivers on a supply of their own
VSUP vdd 0 {vdd}
VLINES vlines 0 {vdd}

* clock with the host's 20 ns edges through 10 kOhm and 50 fF of pin and wire, stopped before
* and after the pulses
VCLK clk_src 0 pulse(0 {vdd} {tstart} 20n 20n {tclk/2-20n} {tclk} {pulses})
RCLK clk_src clk 10k
CCLK clk 0 50f

* reset released in the clock's low phase
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease+20n} {vdd})
RRST rst_src rst_n 10k
CRST rst_n 0 50f

* CMP changes in the low phase and holds three periods, so the captures alternate
VCMP cmp_src 0 pulse(0 {vdd} {trelease+tclk/2} 20n 20n {3*tclk-20n} {6*tclk})
RCMP cmp_src cmp 10k
CCMP cmp 0 50f

* routed logic, loaded by the channel's line drivers
Xgates vdd 0 clk rst_n cmp preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done postherm_cal_cells
Xlines vlines 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done
+ line_preset line_cal line_eq line_strobe line0 line1 line2 line3 line4 line5 line6 line7 line8
+ line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22
+ line23 line24 line25 line26 line27 line28 line29 line30 line_half line_done line_drivers

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Set a charge tolerance of 0.1 fC and trtol 1, and hold the step to the clock's 20 ns edge,
* because otherwise the transient stops with 'timestep too small' at a clock edge. An absolute
* tolerance of 1 fA keeps the sum of about 3,000 transistors' leakage to the operating point's.
option method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-15 klu
save i(vsup) v(clk) v(rst_n) v(done) v(half) v(t0) v(t15) v(t30)
tran 10n $&stop 0 20n
wrdata logic.dat i(vsup) v(clk) v(rst_n) v(done) v(half) v(t0) v(t15) v(t30)
.endc
.end
