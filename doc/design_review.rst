Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second read
of the plan and the specification added cases C1 to C3. Each finding was worked through a
concrete case. The last column names the bench, test or run that covers it. Unless a row says
otherwise, figures come from the sign-off run of 2026-12-25 on commit c0c66fa, with ota, cmfb and
trim_dac extracted from their layouts and the other blocks as schematics, or from the runs named
there (``doc/review_runs.md`` holds the review runs, made by ``make review``; ``doc/ends.md`` the
supply and temperature ends, made by ``make ends``; ``doc/crossings.md`` the crossing corners).
Figures in rows R1 to R13 that were not rerun since are marked with the commit of their run.
Where a part is not built yet, the row says so and the finding stands in ``signoff/pending``.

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
       rhigh tap at the divider's ratio, did not track skew (R14); the divider is now symmetric
       and preset to VDD/2 from two equal PMOS diodes, through a switch whose well sits on the
       divider node.
     - ``startup`` and ``powerup`` pass at all three corners (power-up 0.731, 0.807 and
       0.756 ms). The sensing-core bench prints the time constant (0.26 to 3.75 ms over the
       ends, longest at ss_cold, 0.75 V, 0 C), the release error and dVSENSE/dVDD (0.056 to
       0.084).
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
     - Rows powerup_samples and done_settled_samples (10 samples at each corner): worst 0.809 ms
       and 0.023 C (ss_cold). Rows powerup_ends and done_settled_ends at 0.75 and 0.85 V and 0
       and 70 C at each corner: worst 0.808 ms and 0.020 C. The sensing-core bench prints the
       preset error, time constant and predicted VSENSE error at 1 ms for every corner, end and
       sample (worst 23.9 uV, ss_cold, 0.75 V, 0 C), and the balance error per pA of well
       leakage on VG (0.005 to 0.16 mV) and per % of gate-current mismatch (0.20 to 0.51 mV).
       ``make crossings`` runs power-up at sf and fs: settled at 0.764 ms at both, DONE at most
       0.0045 C off, preset error 0.012 and 0.0002 mV (``doc/crossings.md``).
   * - R15
     - The sensing diode (2/4 um at 157 nA) sat 1 mV above its threshold at tt, in moderate
       inversion.
     - binding (sub-threshold diode)
     - A 2.5/0.5 um diode, whose short channel raises its threshold, at about 145 nA. VREF in the
       benches follows the new typical VSENSE, 0.1875 V.
     - Row diode_subthreshold (at least 50 mV below threshold) from the sensing-core bench at
       the supply and temperature ends of every corner: at least 68.3 mV (ff_hot, 0.85 V,
       0 C). The smallest output-to-rail margin over 0 to 70 C fell to 74 mV at ff_hot and
       80 mV at ss_cold (sweep bench, printed; the plan budgeted 100 mV).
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
     - The power figure adds a typed 30 nA for the logic; a synthesis of the sequencer leaks
       about 10 nA at tt but 250 to 290 nA at ff and 70 C.
     - major (power figure)
     - Not fixed. The flow's routed netlist (217 cells, 17 flip-flops) is written as SPICE of
       the kit's standard cells and simulated in the reset and run states by
       ``benches/logic_supply.sp`` (``make logic-supply``), but one corner's transient takes over
       a quarter of an hour and stopped with "timestep too small" in some runs, so it is not in
       CI and the power figure keeps the estimate. Holding the code in latches and gating the
       sequencer's supply after DONE would cut the figure at ff and 70 C.
     - Listed in ``signoff/pending`` (review_r18_logic_current) with the figures measured so
       far.
   * - R19
     - A brown-out with RST_N held high: DONE rose again at half supply with the output 2.6 C
       (tt) and 57 C (ss_cold) off.
     - major (DONE)
     - The datasheet requires RST_N low whenever VDD is below 0.75 V. No supply monitor.
     - ``brownout`` bench (dip to 0.3 V for 200 us, RST_N low through it) with rows brownout and
       brownout_done: settled 0.62, 0.70 and 0.65 ms after the supply returns, DONE at most
       0.013 C off.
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
       blocks extracted: 108 of 108 runs solved with no fallback (``doc/ends.md``). The
       sensing-core block bench still falls back in the first point of its DC sweeps at ss and
       0.85 V (0 and 70 C; signoff notes it); its operating points solve, and the bench checks
       each sweep against them within 20 uV and prints an error otherwise (design note
       Operating point of the symmetric divider).
   * - R21
     - sweep, noise, supply and stability tied the control lines to the rails, and the power-up
       reference stage took them from ideal sources.
     - minor
     - Every bench drives PRESET, CAL, EQ, STROBE, T0 to T30 and HALF through the channel's
       line drivers, and DONE into a 3 pF host pin load.
     - All channel benches (``benches/sensing.spice``).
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
     - ``powerup`` prints done_error_c, held to 0.1 C by the project's row done_settled: 0.003,
       0.013 and 0.001 C.
   * - C3
     - Hold slack at 0.75 V is not covered by the kit's Liberty corners, and the slow clock does
       not protect it.
     - binding (logic at 0.75 V)
     - The flow must carry a hold uncertainty at least equal to the clock tree's insertion delay
       and meet hold slack with it.
     - Not built yet: the flow rows stand in ``signoff/pending`` with this rule.
