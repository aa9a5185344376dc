Pilnoa design review
====================

Each finding of the design reviews has one row: the failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its figure. R1 to R10 come from the review
of the plan, R11 to R18 from the review of the first chain, R19 to R23 from the review of the revised
plan, R24 to R28 from the review of the plan's section "Beyond the specification", R29 to R33 from
the review of the settle issue's runs and R34 to R38 from the review of the second cut. P1 to P12 are
the project's own findings, met in its runs and kept in the design notes.

Severity is *serious* where a locked row would miss, *moderate* where an own row or a margin would,
and *minor* where no row moves. Status is *handled* where the covering rows are met at every corner
in run H (R1 to R28, P1 to P12), run J (R29 to R38, and the rows whose figures name run J) run K (the rows whose figures name run K or L) or run O (P13), and *open* where a row misses or the fix is not complete (every open row stands in
signoff/pending with its figure).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What was run
   * - run P
     - ``bash .ci/run`` on a clean clone of a9b574d beside the plan's folder, empty HOME, 26 Dec 2026,
       19:02 to 20:23 UTC (4,837 s on 8 cores): the verdicts of run O, the locked limits compared and
       passed, and every value of run O.
   * - run O
     - ``bash .ci/run`` on a clean clone of cd62c16 (CMFB1's slow path, stage 1 redrawn) with an empty
       HOME, 26 Dec 2026, 17:03 to 18:18 UTC (4,392 s on 8 cores): SIGNOFF OPEN on
       signoff/settle.toml (its fault settle_stage2_on_por not caught, listed), SIGNOFF PASS on
       signoff/pilnoa.toml, signoff/pilnoa4.toml and signoff/stage1.toml. The source of every run O
       figure.
   * - run L
     - ``bash .ci/run`` on a clean clone of d284213 with an empty HOME, 26 Dec 2026, 05:46 to 06:29 UTC
       (2,570 s on 8 cores): the verdicts of run K and every value of run K to the last digit.
   * - run K
     - ``bash .ci/run`` on a clean clone of 6b6991c (stage 2 released some 20 us after SET, reject on
       one operating point a sample, each configuration on a set number of cores) with an empty HOME,
       26 Dec 2026, 04:45 to 05:31 UTC (2,720 s on 8 cores): SIGNOFF OPEN on signoff/settle.toml (its
       fault settle_stage2_on_por not caught, listed), SIGNOFF PASS on signoff/pilnoa.toml,
       signoff/pilnoa4.toml and signoff/stage1.toml. The source of every run K figure.
   * - run J
     - ``bash .ci/run`` on a clean clone of 5d58d0d (the second cut of the settle path and of PR2)
       with an empty HOME, 26 Dec 2026, 02:23 to 03:41 UTC (4,653 s on 8 cores): SIGNOFF OPEN on
       signoff/settle.toml (its fault settle_stage2_on_por not caught, listed), SIGNOFF PASS on
       signoff/pilnoa.toml, signoff/pilnoa4.toml and signoff/stage1.toml. The source of every run J
       figure.
   * - run H
     - ``bash .ci/run`` on a clean clone of 4173705 with an empty HOME, 25 Dec 2026, 18:03 to 19:20 UTC
       (4,592 s of wall time on 8 cores). ``signoff run`` on signoff/pilnoa.toml (the five corners,
       both supply ends where a row says so, reject over 30 fixed-seed mismatch samples at tt),
       signoff/pilnoa4.toml and signoff/stage1.toml. Stage 1 is Magic's capacitance extraction of
       layout/stage1.py; the bias core and leg, stage 2 and the decoder are schematics with estimated
       wire loads. Its spec/values.csv is the source of every run H figure below.
   * - run G
     - the same on b93ea45, before the last CI changes: SIGNOFF OPEN on signoff/pilnoa.toml with every
       value that run H gives, SIGNOFF FAIL on signoff/pilnoa4.toml (noise_4 timed out at ff_hot; design
       notes, 'pilnoa4 noise bench: time-out at ff_hot').
   * - settle runs
     - ``make settle`` on 4173705: the settle deck at the five corners with the release at the
       tone's peak, at a zero crossing (2.0 ms), at VTUNE_HIGH_FC and with SETTLE held low.
   * - follower run
     - ``make follower`` on 4173705: the LS2 followers' current at codes 0 to 3, VTUNE_HIGH_FC,
       with SETTLE high and 0.3 ms after it falls, at the five corners.
   * - drift runs
     - ``make drift`` on 2ecf7ff, 100 ms at 2 mVpp, 1 kHz, code 1, and one 400 ms run. They predate
       the converter's code weighting and the bias split.
   * - crossings run
     - ``make crossings`` on 202f896 (section `Crossings`_). It predates the converter's code
       weighting and the bias split.
   * - lv-pair run
     - the leak deck at tt with ota1's pair as sg13_lv_pmos.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 27 27 6

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, figure
     - Status
   * - R1
     - Thin-oxide gates leak picoamperes into the nodes that the pseudo-resistors hold with
       femtoamperes.
     - serious
     - Both input pairs sg13_hv_pmos.
     - leak bench, rows leak_vg1 and leak_vg2 (run H): VG1 0.224 fA (fs_cold), VG2 1.44 fA (ff_hot), limits 5 and 15 fA at worst.
       lv-pair run: 264 pA into VG1.
     - handled
   * - R2
     - The hv pair does not fit under the output common modes at 1.08 V.
     - serious
     - Level-shifted DC feedback: each PR returns to its output shifted down by a source follower, so
       the OTA inputs sit at 0.25 to 0.37 V.
     - startup bench, rows headroom_tail1, headroom_sink1, headroom_tail2 (run H): OTA1 tail 0.228 V (fs_cold), OTA1 sinks 0.186 V (ff_hot), OTA2 tail 0.247 V (fs_cold), at least 0.1 V.
     - handled
   * - R3
     - The OTA inputs start far from their level and stay there for seconds.
     - serious
     - Settle switches VG to LS during the power-on pulse.
     - startup rows startup_vg1 and startup_vg2 (run H): 2.9 mV (ff_hot) and 10.4 mV (ff_hot), at most 30 mV.
     - handled
   * - R4
     - Flicker area, noise gain and quiet sinks do not fit the first noise budget.
     - serious
     - Cin1 about 24 pF, an hv pair of some 2,400 um2 a side, quiet sinks under VCM1 = 0.4 VDD.
     - noise row (run H): 3.75 uVrms at tt, 4.38 uVrms at worst (ff_hot); stage 1 95.3 % of the noise power at tt.
     - handled
   * - R5
     - The pseudo-resistor noise line was half its value.
     - moderate
     - PR1 sized by the larger of its corner and noise needs at ff_hot with bcs capacitors.
     - noise row at ff_hot and sf_hot (run H): 4.38 uVrms (ff_hot, 1.32 V).
     - handled
   * - R6
     - The lower-corner targets ignore the MIM corners.
     - serious
     - PR2's resistance targets set with the MIM's wcs and bcs ends at each corner.
     - tune rows at every corner (run H): fl_low 0.507 Hz at worst (ff_hot), fl_high 27.76 Hz at worst (sf_hot).
     - handled
   * - R7
     - Capbank switches on the virtual-ground side leak into VG2.
     - moderate
     - Switches on the output side.
     - lower_corner_low_c1 to c3 (run H): 0.331, 0.247 and 0.233 Hz at worst for codes 1 to 3 (ff_hot).
     - handled
   * - R8
     - At the cold, slow end the PRs set their node by femtoamperes, which gmin would swamp.
     - moderate
     - PR1's gates from a replica carrying a picoampere current divided from IREF; gmin 1e-18 S and
       abstol 1e-14 A in every run.
     - leak and headroom rows at ss_cold and fs_cold (run H), as R1 and R2.
     - handled
   * - R9
     - One VCM2 node serves CMFB2's reference and the capbank's hold node.
     - moderate
     - CMFB2's reference an unloaded branch of its own; the off segments hold on VHOLD.
     - loop bench, pm2_cm at every code and corner (run H): 66.8 deg at worst (tt).
     - handled
   * - R10
     - The PRs are worst at supply and temperature pairs that no corner holds.
     - serious
     - Noise, tune and startup rows also at 1.08 and 1.32 V at every corner.
     - supply-end rows (run H): noise 4.38 uVrms (ff_hot, 1.32 V), fl_low 0.507 Hz (ff_hot, 1.32 V), fl_high 27.76 Hz (sf_hot, 1.32 V), vcm1_err 19.8 mV (ff_hot, 1.32 V).
     - handled
   * - R11
     - The schematics carry no wire loads.
     - moderate
     - Estimated CW_<net> in every block that is not drawn; stage 1 by its extraction.
     - every row at every corner (run H); loop worst pm1_dm 93.3, pm1_cm 57.4 (ff_hot), pm2_dm 85.2 (ss_cold), pm2_cm 66.8 deg (tt).
     - handled
   * - R12
     - The VTUNE window does not reach 10 Hz at the cold, slow corners.
     - serious
     - The replica-steered PR2 (R20).
     - lower_corner_high and its supply ends (run H): 27.76 Hz at worst (sf_hot, 1.32 V).
     - handled
   * - R13
     - CMFB1 runs out of range at ff_hot.
     - serious
     - A PMOS CMFB pair driving the tail share, with 100 fF leads to VCMFB.
     - startup_cm1, startup_cm1_vdd_ends, pm1_cm (run H): vcm1_err 19.8 mV at worst (ff_hot, 1.32 V), pm1_cm 57.4 deg (ff_hot).
     - handled
   * - R14
     - The leak rows read displacement current.
     - moderate
     - A DC reading of each path's device at the settled voltages.
     - leak bench (run H), as R1.
     - handled
   * - R15
     - The noise breakdown misstates the shares and PR1's noise is unexplained.
     - moderate
     - Breakdown by squares; PR1's gate preset to a fast replica during the pulse.
     - noise bench at tt (run H): 3.75 uVrms at tt, the shares summing to 100.00 %.
     - handled
   * - R16
     - THD uses half its limit at ss_cold.
     - moderate
     - OTA2's PMOS loads uncascoded and long, a low-voltage NMOS cascode.
     - thd row (run H): 0.060 % at worst (ss_cold); the largest output for 0.5 % THD is 1.17 Vpp at ss_cold.
     - handled
   * - R17
     - CI time grows past its aim once stage 1 is extracted.
     - moderate
     - Transient operating points cut to 0.3 ms; one thread a run.
     - CI wall time, as R27.
     - open (R27)
   * - R18
     - The transient operating point's step is tuned until a run finishes.
     - moderate
     - Sources ramp inside the transient operating point; one step (0.2 us) everywhere.
     - every bench at every corner (run H), none stopped. The power-on trigger still regenerates
       within one step at ff_hot.
     - open
   * - R19
     - The loop and leak rows would never see the drawn stage 1.
     - serious
     - Loop, leak and startup as command benches on the flattened chain (tools/flat_bench.py).
     - loop, leak and startup rows on the extraction (run H).
     - handled
   * - R20
     - A rail-to-rail VTUNE cannot give 10 Hz cold and keep the passband hot.
     - serious
     - PR2's gates from a replica on LS2 whose current VTUNE steers against VHOLD.
     - tune rows and gain_56_high_fc (run H): fl_high 27.76 to 28.91 Hz and fl_low 0.32 to 0.51 Hz over the corners and supply ends; 55.47 dB at VTUNE_HIGH_FC at worst (ss_cold).
     - handled
   * - R21
     - OTA2's tail headroom leaves out VG2's drift.
     - moderate
     - None beyond the budget; the drift is recorded.
     - headroom_tail2 (run H): 0.247 V at worst (fs_cold). Drift runs: +87 mV in 400 ms at fs_cold, tail 0.157 V.
     - handled at 2 ms, the drift recorded
   * - R22
     - CI cannot stay near 30 minutes with stage 1 extracted.
     - moderate
     - Magic's extraction of stage 1 is fast enough; no own extraction was needed.
     - CI wall time, as R27.
     - open (R27)
   * - R23
     - VG1 on the capacitors' bottom plates.
     - moderate
     - VG1 on the TopMetal1 plates.
     - stage 1 LVS (run H); noise row.
     - handled
   * - R24
     - Code-weighted PMOS legs alone leave (w - 1) units in LS2 and starve the LS2 follower.
     - serious
     - The converter's tail weighted as a whole (1 + en1 + 2 en2 + 4 en3 legs, hv PMOS switches on the
       supply side); the extra legs feed a second steering pair whose VHOLD side goes to VSS (P8).
     - lower_corner_high_c1 to c3, gain_38_high_fc, every gain row (run H): fl_high at codes 1 to 3 at least 26.09 (ss_cold), 24.53 (ss_cold) and 22.21 Hz (fs_cold); code 3's gain at VTUNE_HIGH_FC 37.61 dB at worst (ss_cold); the four gains 55.59, 49.67, 43.69 and 37.69 dB at worst (ss_cold). Follower
       run: the followers keep at least 21.4 nA (code 3, sf_hot; 28.2 nA at code 0 there) and LS2 stays within 16.8 mV of its code-0 level (section `Follower at every code`_).
     - handled
   * - R25
     - Releasing the settle switches samples the signal, and a release at a zero crossing passes by
       chance.
     - serious
     - Release at the tone's peak in the row; the chain carries the tone and the held sample (stage
       1: R30; the output's common mode: OTA2's capacitive CM path, design notes, 'OTA2: the held
       sample's swing at ss_cold').
     - settle_recovery (run K): 0 to 0.04 ms (ss_cold), held -283.8 to -304.7 mV, last window 0.086 to 0.188 % THD (run J, before stage 2's release delay: 0 ms at every corner). Settle runs on 00f9ed2 (run K's design): released at a zero crossing, 0.01 to 0.05 ms with -31.6 to -116.2 mV held (-9.7 to -36.8 mV on 5d58d0d: stage 2 now samples 13 to 46 us after SET); with SETTLE held low, no recovery at any corner (-0.64 to -1.27 V at the release).
     - handled
   * - R26
     - SET formed in kit cells brings sub-nanosecond edges onto the femtoampere switch gates.
     - serious
     - SET = POR or SETTLE in the bias core's first hv inverter, a NOR of the same 0.3/20 um devices.
     - settle bench and every chain bench at every corner and supply end (run H), none stopped.
     - handled
   * - R27
     - CI leaves its 45-minute budget with pilnoa4 and the new benches.
     - serious
     - Crosstalk as a 1 kHz .ac; KLU in pilnoa4's transient decks (P12); the three configurations
       side by side; the tune bench's supply-end runs at code 0 alone; p4_noise without its second
       operating point. Stage 2 and the bias are not drawn yet, so no own extraction was written.
     - CI wall time (run L): 2,570 s on 8 cores, within 45 minutes (run J: 4,653 s; run H: 4,592 s); 2,611 and 2,722 s in two later runs, see R37.
     - open (ci_wall_time)
   * - R28
     - One VHOLD for four channels spoils its start-up.
     - serious
     - VHOLD a channel in the bias leg, preset through a stack during the pulse; the pulse outlasts
       VHOLD's settling.
     - pilnoa4 rows startup_vg2_4, por_margin and lower_corner_high_4 (run H): vg2_4_err 11.1 mV at worst (ff_hot), the pulse outlasting VHOLD by 68.0 us at least (fs_cold), fl_high of the last channel 27.53 Hz at least (ss_cold).
     - handled
   * - R29
     - Stage 1's settle loop (OTA1, the boost follower, the switch, VG1) has no phase margin while SET
       is high: it oscillates at 254 kHz at ff_hot, and the release samples it.
     - serious
     - A transmission gate across X1P and X1N while SET is high (lv 4u/0.5u, 1.6 kOhm at ss_cold: gm1
       Ron about 0.13) and the two boost followers joined on LSB1; the gate opens one slow inverter
       after SET falls.
     - pm_settle (run J): stage 1's loops never reach 0 dB; their peak loop gain is -18.2 dB at worst
       (fs_cold), so the row reads 90 deg at every corner (21.9 deg at tt and 14.5 deg at ff_hot
       before). settle_recovery (run K): 0 ms at tt, ff_hot and sf_hot, 0.04 ms at ss_cold and 0.02 ms
       at fs_cold.
     - handled
   * - R30
     - Stage 1 cannot carry the held sample at ss_cold (0.60 % THD from stage 1 alone).
     - serious
     - OTA1's cascode bias from a half-width diode with a triode device beside it (MBND, MBNE): the
       sinks' drains at 0.19 to 0.23 V at every corner. VCM1 stays at 0.4 VDD: with the new bias it
       already meets the aim (design notes, 'Stage 1's held sample at ss_cold').
     - stage1_gain's printed THD with -80 mV held under 160 mVpp (run J): 0.072 % at ss_cold and ff_hot, 0.012 % at tt (extracted).
       settle_recovery at ss_cold (run K): 0.04 ms, last window 0.188 % (run J: 0 ms, 0.219 %).
     - handled
   * - R31
     - THD misses its limit at VTUNE_HIGH_FC (1.01 to 1.50 %).
     - serious
     - See R35.
     - thd_high_fc (run J): 0.059 % (ss_cold) to 0.067 % (ff_hot), limit 0.5 % (1.01 to 1.50 % before). THD against VTUNE in the datasheet (`make thd-vtune` on 8aa9cfe).
     - handled
   * - R32
     - The crosstalk row cannot fail: no coupling path in its bench.
     - moderate
     - 1 Ohm and 1 nH on the shared supply and on ground, 5 mismatch samples at tt (row
       crosstalk_mismatch), the route coupling between neighbouring channels (0.16 fF from OUTNk to
       INPk+1, the floorplan's basis in pilnoa4.sch); channel 0 driven alone.
     - crosstalk and crosstalk_mismatch (run J): -86.2 dB at every corner and -86.4 to -86.1 dB over the 5 samples, limit -60 dB; the route coupling carries it, the supply, ground and mismatch paths some 75 dB under (design notes); 3.28 to 3.29 fF of coupling would reach -60 dB.
     - handled
   * - R33
     - The planted fault settle_stage2_on_por moves no figure.
     - moderate
     - The fault stays planted and listed; the stage-1 fault of R38 is added.
     - fault run (run K): with the fault settle_recovery reads 0 ms at every corner (held offset -304.8 to -306.6 mV against -283.0 to -304.7 mV and 0 to 0.04 ms without it): stage 1's output switch holds X1 while SETTLE is high, so stage 2 has nothing to hold.
     - open
   * - R34
     - With the outputs shorted, the followers' VGS mismatch would be amplified 82 times at release.
     - serious
     - Both VG1 from one level (LSB1), both VG2 from one level (VL2, the divided return's centre);
       release order: stage 1's input switches, its output switch (one slow inverter later), stage
       2's input switches (some 20 us after SET: the release chain's first inverter has a 100 um
       pull-up and 294 fF), its output switch (one slow pair after).
     - reject's printed readings 0.3 ms after a release at code 0 (30 samples, signoff sim on 3ed0cc0): X1P - X1N 22.0 mV sigma, OUTP - OUTN 27.8 mV sigma (-43.3 to +61.6 mV), stage 2's own; in run J, with stage 2 released 1.7 to 4.1 us after SET, the output read 76.7 mV sigma, some 45 % of stage 1's step passed on (design notes, 'Release under mismatch').
       Hand runs with 1 mV in series with one follower's gate at ss_cold: VG1P - VG1N moves 0.006 mV,
       VG2P - VG2N 0.01 uV; on run J's ss_cold folders, thd 0.0162 % against 0.0160 % and the settle
       row 0 ms with the held offset 3 uV off (design notes, 'R34's run on the extraction'). Release order from the settle deck's saved nodes (3ed0cc0, times from
       SET's 50 % fall): S1 -3.56 us, S1B +3.47 us, SET2 +45.82 us, SET3 +47.73 us at ss_cold;
       -1.39, +1.28, +12.79 and +13.60 us at ff_hot.
     - handled
   * - R35
     - More PR2 elements on one gate conduct as one long device.
     - serious
     - PR2 returns through the output's difference divided by 4 (a string of eight 2 MOhm rhigh units
       between LS2N and LS2P, the taps three units in), its elements four times more conductive, the
       replica's source on the tap.
     - R35's dc sweep (design notes): the odd part of I / (G0 V) at 125 mV falls from 9.8 to 1.24.
       thd_high_fc (run J), as R31; the tune rows at every corner and supply end (run J).
     - handled
   * - R36
     - Stage 2's settle loop has about 31 degrees at code 0.
     - serious
     - Stage 1's break in stage 2: a transmission gate across OUTP and OUTN (2.5 kOhm at ss_cold) and
       both VG2 switched to VL2.
     - pm_settle (run J): stage 2's loops peak at -39.9 dB at worst (fs_cold), 90 deg at every corner
       (26.6 deg at code 0, tt, before).
     - handled
   * - R37
     - The second cut does not fit CI's bound of 21,600 CPU-s.
     - serious
     - The loop bench on one operating point for each code and break kind (one sp analysis, two decks a
       code, 16 power-ups a corner cut to 8); the thd deck's six larger levels out of CI (make plots);
       crosstalk on channel 0 alone; the settle rows and their faults in signoff/settle.toml, started
       first; reject on one sp analysis a sample (three transfers from one operating point); each
       configuration on a set number of cores (settle 2, pilnoa 5, pilnoa4 4, stage1 1).
     - CI (run L): 2,570 s on 8 cores (settle 2,464 s, pilnoa 2,554 s, pilnoa4 2,188 s, stage1 249 s); 17,804 CPU-s of ngspice runs (tools/cpu_times.py); the README has each bench's share. Run J: 4,653 s and 32,117 CPU-s; run K (pilnoa4 on three cores): 2,720 s and 18,745 CPU-s. The same runs on d47e598 and ec0b2d3: 2,611 s and 2,722 s.
     - open (ci_wall_time: met in two of three runs, no margin)
   * - R38
     - An input-switch slip in stage 1 would make the settle row better; the fault to plant is stage
       1's output switch left on the power-on pulse.
     - serious
     - Planted fault settle_stage1_out_on_por (schematic and layout) with fails = pm_settle. With the
       followers joined the old loop does not come back; what remains is OTA1's loop through Cf1 and
       the input switches, which rises towards 0 dB.
     - fault run (run J): caught by pm_settle at tt, ss_cold and fs_cold (stage 1's loop peaks at -5.6, -2.2 and -4.3 dB, counted as 0 deg); at ff_hot and sf_hot it peaks at -8.4 and -6.8 dB and counts as 90 deg.
     - caught by pm_settle at tt, ss_cold and fs_cold (stage 1's loop peaks at -5.6, -2.2 and -4.3 dB, counted as 0 deg); at ff_hot and sf_hot it peaks at -8.4 and -6.8 dB and counts as 90 degSTATUS
   * - P1
     - The chain has no DC operating point: femtoampere nodes defeat Newton's method.
     - serious
     - ngspice's transient operating point with the sources ramping inside it, 0.3 ms.
     - every bench at every corner (run H).
     - handled
   * - P2
     - Wiring onto VG1 in stage 1's layout took 0.2 dB of gain.
     - moderate
     - XMR8 beside its VG spine, the VG spines outside the LS1 wells, XMRR in a row of its own.
     - stage1_gain (run H): 37.75 dB at tt, 37.71 dB at worst (ss_cold), 37 to 39 dB.
     - handled
   * - P3
     - CMRR fell from 84 dB to 57 dB on stage 1's extraction.
     - serious
     - VSS tracks around both VG1 and both X1 tracks, the PR rows and the capacitor array mirrored.
     - cmrr over 30 samples (run H): CMRR 77.8 dB and PSRR 88.6 dB at worst.
     - handled
   * - P4
     - The power-on pulse was too short at ff, 70 C, 1.08 V on the extracted stage 1.
     - serious
     - CP from 1 pF to 1.6 pF, a pulse some 1.6 times longer.
     - startup rows and por_margin (run H), as R3 and R28.
     - handled
   * - P5
     - NEF at tt misses its stretch of 5.
     - minor
     - One recorded attempt (PR1's gate preset); a lower total current not tried.
     - noise bench at tt (run J): NEF 5.09 at tt, against 5 (5.04 in run H).
     - open (stretch)
   * - P6
     - Stage 1's settle loop oscillates at 254 kHz at ff_hot while SET is high, and the release samples
       it.
     - serious
     - Stage 1's output switch and one level for both VG1 (R29).
     - settle_recovery at ff_hot (run K): 0 ms; pm_settle 90 deg at every corner.
     - handled
   * - P7
     - The converter's preset ended before the settle switches opened, and VG2 kept the charge.
     - moderate
     - SETL, a third slow inverter, ends the preset after SET falls.
     - startup_vg2 and lower_corner_low_c1 to c3 (run H), as R3 and R7.
     - handled
   * - P8
     - Weighting the converter's least current by the code made the held offset decay through the
       window (settle 8.93 ms at tt).
     - serious
     - The code's extra legs feed a second steering pair, so VTUNE_LOW_FC takes one unit at every
       code.
     - settle_recovery at tt (run H): 0 ms, held offset -310.7 mV.
     - handled
   * - P9
     - The planted fault settle_stage2_on_por is not caught.
     - moderate
     - None: stage 1 is held during SETTLE, so stage 2 has no sample to hold; the fault stays planted
       and listed (R33), and settle_stage1_out_on_por is the fault the settle rows see (R38).
     - fault run (run K): with the fault the row reads 0 ms at every corner (held -304.8 to -306.6 mV), met as without it (0 to 0.04 ms).
     - open
   * - P10
     - Crosstalk reads the numerical floor and shows no margin.
     - minor
     - The coupling paths of R32 in the bench.
     - crosstalk rows (run J): -86.2 dB at every corner, -86.1 dB at worst over 5 samples.
     - handled (R32)
   * - P11
     - THD after a release at VTUNE_HIGH_FC stays over 0.5 % once the held offset has decayed.
     - moderate
     - PR2's divided return (R35) and the row thd_high_fc (R31).
     - thd_high_fc (run K): 0.060 to 0.067 %. Settle runs on 00f9ed2 at VTUNE_HIGH_FC: the held offset now decays with PR2's own time constant (4.7 to 5.3 ms), and the last window reads 0.56 to 0.69 % from the offset's slope across it, so no recovery within the 10 ms record; no row reads it.
     - open (recovery at VTUNE_HIGH_FC)
   * - P12
     - pilnoa4's transients take four to ten times the Newton iterations of one channel.
     - moderate
     - KLU in the pilnoa4 decks that run no .noise.
     - pilnoa4 benches (run H), none stopped.
     - handled
   * - P13
     - Stage 1's output common mode 35.0 mV off at ss, 1.32 V, 70 C.
     - serious
     - A slow CMFB1 path: MDB mirrors MDA at DC, MNS on cmb through a low-pass.
     - startup_cm1_vdd_temp_ends, pm_ota1_cm_least (run O): 1.34 mV, 19.9 deg.
     - handled

Follower at every code
----------------------

``make follower`` on 4173705 (benches/follower.sp at the five corners): the smaller of the two LS2
followers' currents at VTUNE_HIGH_FC with SET high (SETTLE high for 0.3 ms) and 0.3 ms after SET
falls, and LS2 against its code-0 level after the fall (design review, R24). The table is of the
first cut, with 25 nA followers. Stage 2's second cut runs them at 50 nA for PR2's string: ``make
follower`` on 8aa9cfe gives at least 57.5 nA (fs_cold) to 66.4 nA (sf_hot) at every code, both times,
with LS2 at codes 1 to 3 within 7.5 mV of code 0's (ff_hot); at ss_cold the bench stopped at the pulse's
release ('timestep too small'), and its deck by hand with a 0.4 us step gave 61.5 to 62.2 nA. ``make
follower`` on 00f9ed2, with stage 2's slow release, finishes at all five corners: 57.6 nA (fs_cold) to
66.5 nA (sf_hot), 61.6 to 62.3 nA at ss_cold, LS2 within 3.7 mV of code 0's (design notes, 'Follower
bench at ss_cold').

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, nA (SET high / after)
     - Code 1, nA
     - Code 2, nA
     - Code 3, nA
     - LS2 at codes 1, 2, 3 against code 0, mV
   * - tt
     - 27.4 / 27.3
     - 26.7 / 26.6
     - 25.4 / 25.4
     - 23.7 / 23.7
     - +4.2, +7.4, +10.5
   * - ss_cold
     - 24.5 / 24.3
     - 24.1 / 24.0
     - 23.6 / 23.5
     - 23.4 / 23.3
     - +3.1, +5.1, +6.1
   * - ff_hot
     - 31.2 / 31.0
     - 30.0 / 29.9
     - 28.1 / 28.0
     - 25.1 / 25.0
     - +5.4, +9.9, +15.2
   * - fs_cold
     - 27.0 / 26.9
     - 26.8 / 26.7
     - 26.7 / 26.7
     - 27.3 / 27.3
     - +3.2, +4.8, -5.4
   * - sf_hot
     - 28.3 / 28.2
     - 27.1 / 27.0
     - 24.9 / 24.9
     - 21.4 / 21.4
     - +5.3, +10.3, +16.8

Crossings
---------

``make crossings`` (crossings/crossings.toml) runs the startup, ac, tune, leak and loop benches at the
crossings that the five corners do not hold, stage 1 extracted. These figures are of 202f896, before
the converter's code weighting, the bias split and SETTLE.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain56, fh_min
     - fl_low, fl_high, gain at VTUNE_HIGH_FC
     - pm1_dm, pm1_cm, pm2_dm, pm2_cm
     - vcm1_err, vg2_err, tail2 VSD
     - leak VG1, VG2
   * - ss_cold_hv (ss, 0 C, 1.32 V, wcs)
     - 55.62 dB, 38.96 kHz
     - 0.274 Hz, 26.8 Hz, 55.50 dB
     - 94.50, 64.30, 85.91, 66.35 deg
     - 11.5 mV, 9.3 mV, 0.41 V
     - 0.217 fA, 0.081 fA
   * - ff_hot_lv (ff, 70 C, 1.08 V, bcs)
     - 55.54 dB, 32.04 kHz
     - 0.415 Hz, 28.3 Hz, 55.42 dB
     - 92.73, 61.54, 84.82, 68.37 deg
     - 3.0 mV, 8.4 mV, 0.38 V
     - 0.030 fA, 1.19 fA
   * - ss_cold_bcs (ss, 0 C, 1.08 V, bcs)
     - 55.58 dB, 40.62 kHz
     - 0.185 Hz, 20.8 Hz, 55.49 dB
     - 93.39, 71.92, 85.21, 70.79 deg
     - 14.1 mV, 24.7 mV, 0.26 V
     - 0.226 fA, 0.096 fA
   * - ff_hot_wcs (ff, 70 C, 1.32 V, wcs)
     - 55.58 dB, 30.52 kHz
     - 0.384 Hz, 22.4 Hz, 55.48 dB
     - 93.56, 61.72, 84.86, 68.83 deg
     - 19.8 mV, 8.2 mV, 0.51 V
     - 0.145 fA, 1.39 fA

Every row that these benches print was met at all four crossings, and at both supply ends where a
row has them.
