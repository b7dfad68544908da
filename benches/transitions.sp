* trim transitions
.include cells/channel.spice
.include cells/line_drivers.spice
.include benches/sensing.spice
.include benches/host.spice
.param ioffset=0 idiff=0 code=16

* channel with its input held at VREF, as in the calibration bench, in run mode
Xheld vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn done held_channel ioffset={ioffset} idiff={idiff}
Xhost vref 0 host_reference
VSUP vdd 0 {vdd}
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code={code}

.include benches/solver.spice
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* codes either side of the 01000 and 10000 transitions
foreach step 7 8 15 16
  alterparam code = $step
  reset
  op
  let code = $step
  wrdata code_{$step}.dat v(outp) v(outn) v(vref) code
end
.endc
.end
