Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second read
of the plan and the specification added cases C1 to C3. The move of the divider's lower end from
VSS to a supply-referenced node (R23) changed the architecture, so the changed plan was reviewed
again, with only the specification and that plan, before it was built; its findings are V1 to V5.
Each finding was worked through a concrete case. The last column names the bench, test or run
that covers it. Unless a row says otherwise, figures come from the sign-off run of 2026-12-26 on
commit 7b5cec1, with ota, cmfb and trim_dac extracted from their layouts and the other blocks
as schematics, or from the runs named there (``doc/review_runs.md`` holds the review runs, made
by ``make review``; ``doc/ends.md`` the supply and temperature ends, made by ``make ends``;
``doc/crossings.md`` the crossing corners; those three records were made on the earlier core and
not run again). Figures in rows R1 to R21 that were not rerun since are marked with the commit of
their run or describe the earlier core. Where a part is not built yet, the row says so and the
finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - At ss_cold the divider node settles by gate tunnelling, so a preset far from its
       leakage-balanced point is still outside the 0.1 C band (35 uV at VSENSE) at 1 ms.
     - binding (powerup)
     - Preset at the divider's balance point, released with RST_N. The first fix, a switched
       rhigh tap at the divider's ratio, did not track skew (R14); the divider is symmetric and,
       since R23, runs between VDD and VLO and is preset to the midpoint of the two equal PMOS
       diodes that hold VLO, through a switch whose well sits on the divider node.
     - ``startup`` and ``powerup`` pass at all three corners (power-up 0.7299,
       0.8072 and 0.7584 ms). The sensing-core bench prints the
       time constant (0.69 to 4.40 ms over the ends, longest at ss_cold, 0.75 V, 0 C), the
       release error and dVSENSE/dVDD (0.0041 to 0.037).
   * - R2
     - STROBE and the capture of CMP on one edge make each bit read the previous decision, and
       bit 4 the latch's power-up state.
     - binding (offset)
     - STROBE rises on the falling edge after two cycles of integration, CMP is captured on the
       next rising edge, and EQ resets the comparator's SR latch.
     - ``tests/rtl/cal_tb.sv`` (offsets 0.1 LSB either side of every code boundary, 0 failures
       in 5376 checks); the ``logic`` bench around the model (offsets 0.1 LSB either side of
       every boundary, failing on a line or a captured CMP between 20 and 80 % of VDD at a capture
       edge: 0 failures in 1650 checks over 108 runs), whose planted fault
       ``capture_on_strobe_edge.patch`` takes CMP on the strobe's own edge and is caught; the
       ``calibration`` bench prints each decision beside the sign of the output at its strobe.
   * - R3
     - At ff_hot, charge left on the Miller capacitors after EQ decides a following small
       residual wrongly.
     - binding (offset)
     - EQ also shorts S1P to S1N.
     - ``calibration`` bench at every corner, and review runs (``make review``) with a test offset
       0.1 mV either side of the 10000 and 01000 transitions at ss_cold and ff_hot, placed from
       run-mode residuals at the two codes (``transitions`` bench). With a differential test
       current all eight runs find the ideal code. With a single-ended one (17 nA into S1N at
       01000) ff_hot keeps code 8 on the code-7 side (residual 0.42 mV, within the 0.5 mV limit),
       because half that current shifts the first stage's common mode; listed in
       ``signoff/pending`` (design note Calibration decision after a large residual at ff_hot).
       No fix of the case has been tried since. These runs hold the channel's input at VREF
       through a resistor in place of the sensing core, so the core's change does not reach
       them; the failing case, run again on commit d8b1535, kept code 8 with 0.423 mV.
   * - R4
     - With SW_SHORT closed, (VSENSE - VREF)/2R1 flows through it and the search trims in its IR
       drop.
     - binding (offset)
     - SW_IN moves the R1 input to VREF during CAL, and the VREF-side R1 hangs behind a matched
       always-closed gate.
     - Review run: calibration with the input at VREF +/- 50 mV gives the same offset as at VREF,
       within 0.0001 mV at ss_cold and ff_hot.
   * - R5
     - A binary DAC matched to 0.15 LSB needs 15 to 22 pF on NBIAS, which a 20 nA branch settles
       too slowly.
     - binding (offset, powerup)
     - 31 thermometer-coded unit cells; NBIAS is boosted while PRESET is high.
     - ``startup`` bench with the whole channel as the bias's load: NBIAS settles by 0.16 ms.
   * - R6
     - The offset budget summed to exactly 0.5 mV and its reference point was undefined.
     - binding (offset)
     - offset_mv is abs(Vod)/5 at the amplifier input, where the DAC span is defined.
     - ``calibration`` bench: worst of 10 samples 0.275, 0.302 and 0.356 mV.
   * - R7
     - A sampled row runs at the typical corner alone unless it lists its corners.
     - binding (offset)
     - The mismatch rows list all three corners.
     - The sign-off report holds 30 offset values.
   * - R8
     - R2 as a distributed line takes the margin to 37 to 43 degrees; CFB was too small.
     - binding (pm_dm)
     - CFB is 0.3 pF, and R1 and R2 are netlisted as eight series segments. The single-segment
       netlist shows less margin than eight segments, not more, because a lone instance puts
       half its capacitance at the virtual ground.
     - ``stability`` bench (eight segments): 78.0, 79.6 and 87.3 degrees. Review run of the OTA
       block bench with one segment: 66.7, 67.4 and 65.8 degrees.
   * - R9
     - Rs in series with one R1 falls with temperature and bends the gain.
     - binding (linearity, model_slope)
     - Core current about 145 nA keeps Rs between 141 and 400 kOhm over the supply and
       temperature ends of the three corners (sensing-core bench), below 5 % of R1.
     - ``sweep`` prints VSENSE - VREF; review run with VREF moved +/- 40 mV changes the slope by
       0.08 % and 0.70 %. The model carries rsense(T) fitted at each corner, and its slope agrees
       with the transistors' within 0.39 % (row model_slope, every corner).
   * - R10
     - The divider follows VDD, so a 20 mV step moves the output by tens of C.
     - stretch (supply_step)
     - None in this design, as predicted. A supply-referenced divider is later work.
     - ``supply`` bench: 1.76 C at tt.
   * - R11
     - The judged bands lie below ngspice's default tolerances.
     - binding (powerup, linearity)
     - Transients run with gear at reltol 1e-4. The planned DC, AC and noise set (reltol 1e-6,
       abstol 1e-15) made operating points fail or converge to false states, so those benches
       run at reltol 1e-5, vntol 1 nV and abstol 1 pA, which agree with a reltol 1e-6 operating
       point within 1 uV.
     - Review run: power-up at reltol 1e-5 agrees with reltol 1e-4 within 0.0001 C at 3 ms.
   * - R13
     - The input pair's gate-current mismatch flows through R1 parallel R2 in run but not in
       calibration, so part of it is never trimmed.
     - binding (offset)
     - The pair's area keeps that term small: 2.5 pA a device at tt, and at most 0.33 pA of
       mismatch over six ff_hot samples, 2.6 uV through 8 MOhm, in runs of the OTA block bench
       made while the block was designed and not recorded.
     - OTA block bench prints the gate current and its difference; the ``calibration`` bench
       measures the offset in run mode.
   * - R14
     - The preset tap was a fixed 0.436 VDD, while the balance ratio of the PMOS-over-NMOS
       divider moved from 0.367 to 0.519 with skew and from 0.439 to 0.459 with supply and
       temperature: power-up took over 3 ms at ss (0.85 V, 0 C), sf and fs. The power-up bench's
       reference was a second instance, which draws other mismatch.
     - binding (powerup, done_settled)
     - The divider is two sets of six identical PMOS capacitors, 2400 um2 a side; the upper
       units have their gate on VG and channel on VDD, the lower ones gate on VSS and channel
       and well on VG, so both see the same bias at VG = VDD/2 at every skew, supply and
       temperature. The preset reference is two equal PMOS diodes in series (MID at VDD/2),
       with a mirrored compensation device against the switch's release step. The degenerated
       source was resized for VG at VDD/2 (80/0.25 um, 1.4 MOhm). The bench writes the channel
       once, ahead of its two stages, so its reference is the same sample.
     - Since R23 the lower units' gates and the lower preset diode sit on VLO instead of VSS,
       with the same symmetry. Rows powerup_samples and done_settled_samples (10 samples at each
       corner): worst 0.849 ms and
       0.06174 C at ss_cold. Rows powerup_ends and
       done_settled_ends at 0.75 and 0.85 V and 0 and 70 C at each corner: worst
       0.810 ms (ss_cold) and 0.030 C (tt). The sensing-core bench prints the preset error, time constant and
       predicted VSENSE error at 1 ms for every corner, end and sample (worst
       60.2 uV over the ss_cold samples), and the balance error per pA
       of well leakage on VG (0.022 to 0.22 mV) and per % of gate-current mismatch (0.20 to
       0.29 mV). ``make crossings`` ran power-up at sf and fs on the earlier core only (commit
       dcafa1d, ``doc/crossings.md``).
   * - R15
     - The sensing diode (2/4 um at 157 nA) sat 1 mV above its threshold at tt, in moderate
       inversion.
     - binding (sub-threshold diode)
     - A 2.5/0.5 um diode, whose short channel raises its threshold, at about 145 nA. VREF in the
       benches follows the new typical VSENSE, 0.1875 V.
     - Row diode_subthreshold (at least 50 mV below threshold) from the sensing-core bench at
       the supply and temperature ends of every corner: at least
       74.19 mV at ff_hot. The smallest output-to-rail margin over
       0 to 70 C is 60.82 mV at ff_hot and
       65.6 mV at ss_cold (sweep bench, printed; the plan
       budgeted 100 mV).
   * - R16
     - The trim span was +/-7.0 mV at ss_cold and +/-8.25 mV at tt, against +/-8 mV.
     - binding (trim span)
     - The DAC sources its units from VDD through a PMOS divider that follows NBIAS, and NBIAS
       carries a VSG/R share that holds the unit current up at 0 C.
     - Row trim_span of ``signoff/trim_dac.toml`` (at least 8 mV), with trim_dac drawn and
       extracted: 9.29, 8.71 and 9.89 mV at tt, ss_cold and ff_hot.
   * - R17
     - At ff_hot the DAC units ran with 46 to 50 mV of VDS against 121 mV of VDSsat, so units
       steered to S1P and S1N differed by 4 %; the NBIAS and CMFB diodes sat below VDSsat, and
       the switched-out boost still sank 8.2 nA.
     - major (offset, trim)
     - The DAC sources from VDD (R16), with 0.3 V or more of VSD above S1; all NBIAS and CMFB
       NMOS are 0.5/8 um units; the boost is switched at its sources. Devices that sit below
       saturation by design are named in a comment in their cells.
     - The ota_loop and trim_dac block benches print VDS - VDSsat of every current source at
       every corner, end and crossing (``make crossings``). Every current source is in
       saturation everywhere; the least margin is the NBIAS diode's 2.4 mV at ff_hot with slow
       passives. Units to S1N and S1P agree within 1e-4 %.
   * - R18
     - The power figure added a typed 30 nA for the logic. The routed logic draws 35.7 nA at tt
       and 674 nA at ff_hot in reset, and 38.0 and 705 nA in its run state.
     - major (power figure)
     - Partly fixed. Each power-up run simulates the flow's routed netlist (217 cells, in the
       kit's standard-cell SPICE, driving the real line drivers) in reset, reads its leakage with
       the clock stopped and its charge over two 1 MHz cycles, and adds the supply times leakage
       plus charge per cycle at 32.768 kHz to the power figure. The run state, which the whole
       sequence reaches only in about 16 minutes of transient a corner, is not in CI: it is
       2.4 nA (tt), 1.7 nA (ss_cold) and 31 nA (ff_hot) above the reset state.
     - ``powerup`` at every corner, sample and end (power at tt 1.053, of which the logic's 35.7 nA is 0.029 uW);
       ``logic_supply`` bench (``make logic-supply``) at the three corners for the whole
       sequence. The run-state gap stays in ``signoff/pending`` (review_r18_logic_current).
   * - R19
     - A brown-out with RST_N held high: DONE rose again at half supply with the output 2.6 C
       (tt) and 57 C (ss_cold) off.
     - major (DONE)
     - The datasheet requires RST_N low whenever VDD is below 0.75 V. No supply monitor.
     - ``brownout`` bench (dip to 0.3 V for 200 us, RST_N low through it) with rows brownout and
       brownout_done: settled 0.6222, 0.6995 and
       0.6508 ms after the supply returns, DONE at most 0.026 C
       off.
   * - R20
     - The sweep bench failed to solve at ff, 0.75 V and 70 C, and fell back to a transient
       operating point.
     - minor
     - Every channel bench lowers gmin to 0.1 pS with a 10 TOhm shunt on every node, solves
       operating points and DC sweeps on KLU and sweeps temperature upwards. Benches whose
       supply ramps from 0 V start their transient from that state, which removed a singular
       first operating point at ss_cold under mismatch once the blocks were extracted.
     - Every channel bench's post refuses a run with a transient fallback. ``make ends`` runs
       every channel bench at 0.75 and 0.85 V and 0 and 70 C at each corner with the drawn
       blocks extracted: 108 of 108 runs solved with no fallback (``doc/ends.md``, earlier
       core). The sensing-core block bench's sweeps, which fell back at ss, solve since R25;
       the bench checks each sweep against its operating points within 20 uV and prints an
       error otherwise (design note Operating point of the symmetric divider).
   * - R21
     - sweep, noise, supply and stability tied the control lines to the rails, and the power-up
       reference stage took them from ideal sources.
     - minor
     - Every bench drives PRESET, CAL, EQ, STROBE, T0 to T30 and HALF through the channel's
       line drivers, and DONE into a 3 pF host pin load.
     - All channel benches (``benches/sensing.spice``).
   * - R22
     - The README's first command failed on a fresh clone with no file build/gds/ota.gds,
       because ``make channel`` built the logic but not the drawn blocks' layouts, and CI did
       not run that command.
     - major (set-up)
     - Every target that simulates the channel (channel, crossings, review, views, ends,
       model-records) builds the layouts first, and the routed logic's netlist where the
       power-up bench runs; ``make unit`` builds the logic image and the model its tests use.
       ``.ci/run`` runs the README's first command as it stands before its test command.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R23
     - A 20 mV supply step moved the output 1.76 C at tt against the 1 C stretch row, and a
       10 mV, 1 kHz ripple 1.8 C peak to peak: the divider balanced at VDD/2, so the source's
       VSG + I Rdeg took half of any supply change over about 0.2 V of degeneration, and the
       capacitive divider passed half the ripple at every frequency.
     - stretch (supply_step)
     - The divider's lower end moved from VSS to VLO, two equal PMOS diodes (66/11 um) below
       VDD fed by twelve NBIAS units, so VG balances one diode VSG below VDD by the same
       symmetry and the source no longer follows the supply. The diodes' midpoint is the
       preset tap; a PMOS cascode with its gate on VLO keeps the source's drain near VG. The
       change was reviewed before it was built (V1 to V5). At ss, 0.75 V and 0 C the two
       diodes need more than the supply, VLO rests on VSS and the rejection there is the old
       divider's.
     - ``supply`` at tt: 0.121 C. ``psrr`` bench (.ac from VDD to the output at code
       16, 0.1 Hz to 100 kHz, every corner): 0.0060, 0.108 and 0.0053 C/mV at 0.1 Hz and 0.0061, 0.108 and 0.0053 C/mV at 1 kHz at tt, ss_cold and ff_hot (0.089, 0.145 and 0.072 C/mV before); rows supply_step_corners and supply_step_ends print the step at every corner and end: 0.121, 1.90 and 0.105 C, at most 0.40 C over the ends of tt and 0.115 C over those of ff_hot, and 1.90 C at ss, 0.75 V, 0 C, where VLO rests on VSS. Design notes Supply-referenced
       divider and Lower divider end settling, with the attempts that failed.
   * - R24
     - The host ADC connects an empty 2 pF capacitor to each output through 1 kOhm. At 45 C and
       tt the sampled output is 2.3 C off after 1 us and 0.11 C off after 10 us, with an
       overshoot; with the two capacitors left at opposite rails the kick reaches about 145 C
       and 0.01 C takes up to 147 us. The datasheet gave no tracking time.
     - major (the host's reading)
     - A host rule for the tracking window, stated in the datasheet (Host rules). No circuit
       change.
     - ``tracking`` bench (the host's ideal switch and 2 pF behind 1 kOhm on each output, beside
       the channel's own 2 pF), at 30 and 45 C and three start charges at every corner: rows
       adc_track_0p1c and adc_track_0p01c (printed) and adc_recovery (at most 0.1 C 1 ms after
       the switch opens): 0.1 C within 44.6, 59.4 and 51.5 us and 0.01 C within 104.6, 106.1 and 80.5 us at tt, ss_cold and ff_hot (worst of both temperatures and start charges), recovery 0.0040, 0.0039 and 0.0044 C.
   * - R25
     - The sensing-core bench's temperature and output-resistance sweeps fell back to a
       transient operating point at ss_cold, 0.85 V, at 0 and 70 C. The layout's fixed-track
       wiring helper was called a router. The ends and schematic-view runners repeated what
       ``signoff sim`` does with ``--at`` and ``--schematic``. ``make plots`` imported
       matplotlib, which the set-up did not install.
     - minor
     - The sensing-core bench takes its output resistance from two temperature sweeps in
       0.5 C steps with 1 nA drawn and given, and the model fit's sensing-core deck does the
       same on KLU, with its open-circuit sweep in 0.5 C steps. The helper is ``TrackWiring``
       (the drawn blocks' GDS are unchanged in geometry, compared with KLayout's layout diff).
       ``make ends`` is one ``signoff sim`` call over the grid with ``--at vdd=0.75,0.85 --at
       temp=0,70 -j 8`` and adds each run's fallback count to signoff's table; ``make views``
       is one ``signoff sim --schematic`` call at the rows' own corners, samples and ends.
       ``requirements.txt`` lists matplotlib.
     - ``tests/test_ends.py``, ``tests/test_views.py``, ``tests/test_model_fit.py``;
       ``signoff sim signoff/postherm.toml sense_core --corner tt,ss_cold,ff_hot --samples 10``
       on commit 441350c: no sweep fell back in the 42 runs of ten samples and twelve ends
       (design note Operating points at the supply and temperature ends); the model bench
       solves at every supply and temperature end (design note Block runs for the model fit).
   * - R26
     - With VREF reaching its final value 0.5 ms after RST_N rises, calibration ran against
       VREF near 0 V and ended on code 1 (tt) and 11 (ss_cold) against an ideal 15; DONE rose on
       time with the output 14.9 C and 4.0 C off.
     - major (DONE asserted on a wrong output)
     - A host rule: VREF within 20 mV of its final value when RST_N rises, and at its final
       value when calibration ends. No detection of a missing reference.
     - ``reference`` bench: the latest safe arrival is 140 us after RST_N rises at every corner
       (the top bit lost at 160 us, with a test offset that sets it); a VREF held 100 mV off
       through calibration keeps the ideal code at every corner. Row vref_rule (VREF ramped to
       20 mV below its final value exactly as RST_N rises, held until calibration ends):
       0.0091, 0.0198 and 0.0270 C at tt, ss_cold and ff_hot.
   * - R27
     - In a checkout whose path has capital letters, ngspice lowered the case of the absolute
       logic-image path in the logic bench's d_cosim line; Icarus could not open the image and
       the run went on with no logic or hung at no CPU.
     - major (logic bench)
     - Every deck that the project's Python writes names the image by a lower-case link in its
       run folder; the image is checked at the lower-cased path before ngspice starts, every
       ngspice run is bounded and watched, and a run stops at once with an error when Icarus
       cannot open its image. A time-out is a failure.
     - ``tests/test_spice_run.py`` (a clone under ``UpperCase/Postherm`` runs a logic case in
       about 1 s; a missing image is refused at once); ``signoff sim signoff/postherm.toml
       logic`` from such a clone: 108 runs, 1650 checks, 0 failures.
   * - R28
     - A ``.noise`` run gave the sensing diode (2.5/0.5 um) 58 % of the output noise power at
       tt, nearly all flicker. The row is met (0.041 C rms against 0.1 C), but a 3-sigma band of
       0.1 C needs 0.033 C rms or less.
     - improvement (noise aim)
     - Not fixed. The noise bench now prints the three largest contributors and the core's
       share from a second ``.noise`` run over 0.1 to 10 Hz. A stacked diode (two 5/0.5 um in
       series, four times the area at the same current density) gave 0.031, 0.030 and 0.031 C
       rms but made the sensing-core bench's temperature and supply sweeps fall back at ss,
       0.75 V, 0 C, so it was not kept.
     - ``noise`` at every corner: 0.0406, 0.0380 and 0.0423 C rms at tt, ss_cold and ff_hot, the sensing diode 54.8 % of the power at tt. Listed in ``signoff/pending``
       (review_r28_noise_aim).
   * - V1
     - Review of the supply-referenced divider, as planned with one PMOS diode for VLO: the
       source's VSG takes almost all of Vd/2 (0.22 to 0.27 V), leaving 19 mV of degeneration at
       ss, 0.75 V, 0 C, because Vd/2 moves with half the PMOS threshold shift and the source's
       VSG with all of it.
     - plan error
     - VLO is two diodes in weak inversion, so VDD - VG is one diode VSG, which follows the
       source's over process and temperature. The degeneration stays 97 to 161 mV at every
       corner and end.
     - ``sense_core`` at every corner and end (schematic).
   * - V2
     - The divider's lower end moves when the preset is released (a bias boost, or a preset
       string's current into VLO), and VG follows only by the capacitive ratio.
     - binding (powerup)
     - The string that sets VLO is the preset tap and carries the sink current in both phases.
       Still open in part: the bias boost moves NBIAS by -4.7 mV (ss_cold) to +8.8 mV (ff_hot),
       VLO by 3 to 10 mV, and VG follows at about 0.53 instead of 0.5, which leaves 0.19 to
       0.30 mV at VG at the release. Feeding the sinks from an unboosted copy of NBIAS would
       remove it; not built.
     - ``sense_core`` release_error_mv; ``powerup`` with 10 samples at every corner and at the
       ends: power-up within 0.849 ms and DONE within 0.062 C over the 30 samples, 0.810 ms and 0.030 C over the ends; the sensing-core bench's release error is 0.19 to 0.33 mV at VG at ss_cold.
   * - V3
     - A preset string at only Vd/2 per device is tens of times slower than the old one and does
       not settle within the preset at ss, 0 C.
     - binding (powerup, startup)
     - The tap carries the VLO branch's current, about 350 nA at tt from twelve sink units,
       which also pulls VLO, MID and VG down within the preset after the ramp has lifted them
       through the divider's capacitors (design note Lower divider end settling).
     - ``startup`` at every corner and end, both ramps: 0.161, 0.159 and 0.568 ms at tt, ss_cold and ff_hot, the worst of both ramps, and at most 0.568 ms over the ends (``signoff sim signoff/postherm.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.75,0.85 --at temp=0,70`` on commit a09d7c5).
   * - V4
     - With the planned source the slope falls and every noise source counts for more in C;
       VLO's noise reaches VG by half.
     - noise aim
     - The source is kept as it was and the slope rose to about 3.0 mV/C at tt; the noise row
       is met, the 0.033 C aim is not (R28).
     - ``noise`` at every corner.
   * - V5
     - A 5/1 um sensing diode at the same W/L drops VSENSE by 42 to 48 mV at every corner, down
       to 98 mV at ff, 0.85 V, 70 C, which calibration cannot see.
     - plan error
     - Not adopted; the 2.5/0.5 um diode stays.
     - ``sweep`` prints VSENSE at 37 C.
   * - C1
     - The search keeps a bit while the trim has not passed zero, so it ends on the code below
       the crossing and leaves up to one LSB (0.525 mV in a worked case), not half.
     - binding (offset)
     - A half-size DAC cell on line HALF moves half a unit from S1N to S1P when calibration
       ends, which centres the residual on zero.
     - ``tests/rtl/cal_tb.sv`` checks that the run residual stays within half an LSB;
       ``calibration`` bench.
   * - C2
     - DONE rose with CAL, while the output still held the last open-loop integration, tens of
       C away.
     - binding (powerup)
     - DONE rises ten clock cycles after CAL falls.
     - ``powerup`` prints done_error_c, held to 0.1 C by the project's row done_settled:
       0.00688, 0.02086 and 0.02559 C.
   * - C3
     - Hold slack at 0.75 V is not covered by the kit's Liberty corners, and the slow clock does
       not protect it.
     - binding (logic at 0.75 V)
     - The flow must carry a hold uncertainty at least equal to the clock tree's insertion delay
       and meet hold slack with it.
     - Not built yet: the flow rows stand in ``signoff/pending`` with this rule.
