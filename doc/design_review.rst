Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. A second review of the plan, also done by reading and arithmetic, added
the cases S1 to S3. The first circuit was then read cell by cell with its clean-clone CI run and extra
runs outside CI, and the plan for the corners, the drawn core, the model and the flow was reviewed
again by reading. That added the cases T1 to T10, and the model's fit added M1. A review of the
landed model, flow and datasheet, with runs outside CI, added U1 to U5, and a reading of the plan
for the next steps added V1 to V5. A review of the landed comparator and worst-corner step, with
transistor sine records at all three corners, added W1 to W7, and a reading of the plan for the step
after it added Y1 to Y5. A check of what the injection row's figures assume of x1 added Z1. The
column "covered by" names the bench, row or run that now shows each case, and says where the design
stands on it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by, status
   * - R1
     - A 10 MHz loop with 3.1 pF per virtual ground gave 26 to 29 mV of excursion per packet, and the
       current rule took almost the whole 28 uA OTA.
     - serious
     - Loop unity gain raised, second stage 16 uA per side, OTA near 50 uA. The packet time constant
       is set by Rs.
     - ota_loop on the extracted core (unity_gain_mhz: 8.3 to 20.7 MHz with the real bias),
       injection (vg_peak_mv), supply_power (98.9 uW). Open: the excursion is 84 to 91 mV
       differential over the corners, above the plan's 20 mV target, while the charge stays linear
       to 0.062 % or better.
   * - R2
     - The virtual-ground gates pass 0.7 V through the NMOS alone, whose resistance moves 2 times
       over corners, so a gate-set time constant ran from 6 to 30 ns.
     - serious
     - A res_high_po Rs of 25 kOhm in each dump path sets the time constant, with lvt gates below
       Rs/5.
     - injection on the extracted core (residue_pct): 0.05 % at tt, 1.59 % at ss_cold, 0.09 % at
       ff_hot. The ss_cold figure also counts the virtual-ground error of the slower extracted loop
       at the end of the dump.
   * - R3
     - In SINGLE, cap 2 still charged across its own dump and shorted VREFP to the virtual ground.
     - serious
     - In SINGLE every cap follows cap 0's schedule.
     - sequencer bench (charge and dump never overlap, half-slot gap, both modes). Met.
   * - R4
     - Entering SINGLE mid-run switched caps from charge to dump on one edge.
     - moderate
     - SINGLE is sampled only while RST_N is low.
     - sequencer bench (mode change while running and across reset). Met.
   * - R5
     - The comparator ran on CLK_FS while cap 0's polarity was taken 43.9 ns later, so a CLK_FS lag
       over 13 ns gave cap 0 the previous bit.
     - serious
     - The sequencer drives STROBE from CLK_SLOT; CLK_FS only aligns slot 0.
     - sequencer bench at +35 ns, 0 and -35 ns of skew and 45 % and 55 % duty. Met. The comparator
       bench decides 1 mV within 0.34 to 1.11 ns over the corners, against the 30 ns budget.
   * - R6
     - adc_bridge passed clock edges as 0, x, 1 and Icarus counted two edges; dac_bridge drove 1.0 V.
     - serious
     - Bridge thresholds both at VDD/2, outputs from 0 to the corner's VDD, a sticky unknown flag
       that voids the modulator run.
     - modulator (unknown_values): none at any corner. The 1 ps Verilog time unit first let every
       analog backtrack report a time reversal; the unit is now 1 ns.
   * - R7
     - The start-up row passed a dead bias and a start-up that never releases.
     - serious
     - No delay figure unless the final current is within 25 % of the designed one from a replica R
       and the start-up branch carries under 1 %. Two ramps.
     - startup at every corner; the planted fault with the start-up disconnected fails it at
       ss_cold.
   * - R8
     - The mean-error budget left out the window term, the R1 leak and incomplete dumps.
     - serious
     - Every term budgeted; the deck prints the corrected mean beside the plain one.
     - modulator rows on the extracted core (0.60, 0.24 and 0.67 % FS at tt, ss_cold, ff_hot),
       mean_corrected_error_pct, gain_error_pct.
   * - R9
     - An OTA offset enters the mean 2.25 times through the floating unit capacitors.
     - moderate
     - Input pair of 160 um2 per side.
     - modulator_mean_mismatch: 0.09 to 0.64 % FS over five samples, extracted core.
   * - R10
     - A 0.02 % injection target failed 72 dB at ss_cold.
     - serious
     - Target 0.01 %, NTF (1 - z^-1)^2.
     - injection on the extracted core: 0.013, 0.019 and 0.062 % at tt, ss_cold and ff_hot, so the
       0.01 % target is missed at every corner while the 0.1 % row holds. The model is not built
       yet (listed).
   * - R11
     - The CPU budget was full on the plan's own times.
     - serious
     - Decks save only what a figure needs; the modulator deck was timed (README).
     - CI time in the README.
   * - R12
     - Each slot moves 2 Cu Vref of differential charge, not Cu Vref.
     - moderate
     - Text corrected; the ideal uses 8 Cu Vref per period.
     - modulator rows; tests of the ideal mean.
   * - S1
     - The only configuration is of kind models, so a drawn core would never be held to its
       extracted rows.
     - serious
     - signoff/arlem_frontend.toml, of kind analog, runs injection and ota_loop on the extracted
       arlem_frontend at every corner, with DRC and LVS.
     - signoff run of both configurations in CI. Met.
   * - S2
     - With the DAC held, .noise counts the OTA's noise once, but the running DAC adds it again
       through the floating Cu, 1 + Vfs/Vref times in all.
     - serious
     - The noise deck scales every share other than R1 by 1 + Vfs/Vref (2.27 at tt). The OTA's
       loads were degenerated and the input pair enlarged to hold the row.
     - noise (input_uvrms): 28.9 uV at tt.
   * - S3
     - Parasitic capacitance on the Cu plates adds Cp/(2 Cu) to the DAC charge, and 7 fF of Rs
       substrate capacitance on each plate made that 4 % at 0.122 pF.
     - serious
     - Rs moved to the virtual-ground side of the dump gates; Cu raised to 0.249 pF and R1 lowered
       to 250 kOhm, so the gate junctions left on the plates cost about 1 %.
     - modulator rows at every corner. The corrected mean, which shows the gain error, is 0.79 to
       0.83 % FS off.
   * - T1
     - ota_loop, injection and noise biased the OTA from an ideal 2 uA, gmc_loop from a
       behavioural source. The real bias gives 1.53 uA at ss_cold and 2.46 uA at ff_hot, so the
       corners of those benches were not the modulator's.
     - serious
     - Every block bench takes its bias from an arlem_bias instance with both outputs loaded as in
       the modulator. The ss_cold loop now crosses at 8.3 MHz (extracted), not 15.9 MHz.
     - Every row at every corner, rerun. Met, figures in the README.
   * - T2
     - Both start-up ramps are slower than the bias, so delay_us read 0 and the open start-up was
       caught at ss_cold only.
     - serious
     - A 1 us ramp is printed as fast_delay_us and held by the project's row bias_startup_fast at
       10 us. It showed a 14.2 us release at tt, mended in the detector (design failure note on the
       slow release after a fast ramp).
     - startup at every corner: 0.46, 0.78 and 0.62 us. The open start-up fails bias_startup and
       bias_startup_fast (two fault entries). Met.
   * - T3
     - The DAC delivered about 2 % more charge than 8 Cu Vref in the loop, which took the plain mean
       past 2 % FS at large inputs.
     - serious
     - Terms measured one by one (DAC gain error). An inverted unit beside each unit takes the plate
       and virtual-ground charge back, sized on the extracted core. gain_error_pct is printed by the
       modulator bench.
     - modulator at every corner on the extracted core: +0.35, -0.08 and +0.36 %. make dc-sweep
       (schematic, before the core was drawn). Met.
   * - T4
     - Several rows passed with little room: input noise 28.9 of 30 uV, OTA phase margin 63.4 deg
       at one crossing, mean 1.32 % FS at ss_cold.
     - moderate
     - Margin column in the README, noise printed at every corner. The mean error fell with the gain
       error. The noise is dominated by the OTA's flicker noise (second stage, loads and pair).
       Larger second-stage devices gained 1.6 uV and cost phase margin at ff, so they were not
       kept.
     - README margins. Open as an aim: input noise keeps 4 % of margin. The OTA's common-mode loop
       keeps 39 deg at the passives-low crossing, listed in signoff/pending.
   * - T5
     - The noise and ota_loop decks instantiated arlem_ota and arlem_dac, which a drawn
       arlem_frontend no longer supplies.
     - serious
     - Both decks are built on arlem_frontend, whose OTA outputs, C1 plates and virtual grounds are
       pins joined by the level above.
     - noise and ota_loop on the extracted core. Met.
   * - T6
     - A model fault planted in the drawn OTA's schematic never reaches the extracted netlist, or
       breaks LVS, and a bench that stops is no catch. Ten times the OTA's noise still leaves about
       73 dB at tt.
     - serious
     - The planted fault is a dropped digit in the gm-C's zero resistors (l=25 for l=250), a cell
       that stays schematic. The fit carries it into rz (0.10 for 0.96 at tt) and the loop loses its
       zero.
     - fault gmc_zero_resistor_short on model_sndr. One run at tt read 44.6 dB over eight seeds,
       the fitted zero time 65 ns for 618 ns, and the CI run 43.1 to 47.1 dB. Caught.
   * - T7
     - With the 7-term Blackman-Harris window and 231 counted bins of 65536 points, one record's
       in-band noise spreads by about 0.5 dB (one sigma), so a single-seed test cannot hold 0.2 dB,
       and the bins left out under the DC lobe and the tone's lobe read SNDR 0.4 dB high.
     - serious
     - The noise under both lobes is filled from the nearest free bins on either side, which holds
       for white and for shaped noise, where scaling to the whole band would read 0.45 dB low.
       model_sndr takes the mean noise power of eight seeds and prints their spread.
     - pytest of the spectrum code: the mean of 48 seeds of a sine with white noise within 0.2 dB of
       its known SNDR at four tone positions, and a second-order loop written in the test against
       a fitted-sine reference within 0.05 dB. model prints sndr_spread_db (0.69 dB at tt). Met.
   * - M1
     - The injection sweep is open loop, so x1 follows the input, and an error fitted against the
       input would put an input-correlated error into the model's closed loop that the circuit does
       not have.
     - serious
     - The model's fit holds x1 and the input apart: dumps from x1 held at -0.6 to +0.6 V at zero
       input, from inputs of -0.7 to +0.7 V at zero x1, and with no dump. The error is fitted
       against the middle of x1 over the window, and the input enters through kin alone.
     - model and model_agreement at every corner, pytest of the fit (known answer, twice the
       charge, missing and garbled records). The dump fit leaves 29 to 114 uV rms over the
       corners.
   * - T8
     - The OTA loop crossings ran on an ideal bias and the schematic.
     - moderate
     - Rerun with the real bias on the extracted core (doc/crossings.md). The differential margin
       was 55.0 deg with the passives low, mended with a 25 kOhm Miller zero resistor.
     - make crossings: 84.4 deg or more. The common-mode margin there was 39 deg, and is 55.2 deg
       since the feed-forward capacitors of the common-mode sense went to 0.2 pF.
   * - T9
     - The modulator's SNDR had never been measured on transistors, and a short plain FFT reads
       52 dB on the transistors and on the designed loop alike.
     - moderate
     - make sine-typ: the whole modulator on transistors with a -6 dBFS sine, 8192 periods after
       settling, windowed FFT with the whole band's noise, beside the designed loop's model on the
       same input, and the thermal noise estimate added.
     - make sine-typ on the schematic before the inverted unit and the drawn core: 79.8 dB at tt
       with thermal noise, 71.5 dB at ss_cold. Not repeated on the circuit as it stands
       (pending, with the ss_cold gap).
   * - T10
     - Long transistor runs stopped with 'Timestep too small' at a slot edge.
     - serious
     - The cause is ngspice's breakpoint tolerance at corners that CLK_SLOT and CLK_FS share, not the
       time base of d_cosim. CLK_FS is a behavioural source of the same trapezoid in long decks
       (design failure note on coinciding clock breakpoints).
     - Both sine runs ran to 3.30 ms, past the old 811.33 us. Met.
   * - U1
     - The comparator's latched output read the wrong sign for inputs of a few mV, and its bench
       read only the first rise of each inner node over the whole run.
     - serious
     - Most of it was the transient's step error at the default tolerance, which the old cell's
       short first phase (a 2/0.15 tail, O nodes 1 mV apart for a 1 mV input) let decide. The cell
       now has a 0.42/1 tail, equal inverter buffers on the O nodes and a NAND latch, and the decks
       that read decisions near zero run at reltol 1e-6 (design failure note on the comparator's
       wrong sign at small inputs).
     - Comparator bench, a +-300 mV to +-0.25 mV staircase both ways read on the latched Q after
       every strobe, with the rows comparator_wrong_decisions (0 at every corner) and
       comparator_delay (1.6 to 4.8 ns). The threshold fit reads 0 mV with no strobe against it.
       The loop benches still run at the default tolerance, so their decisions within some mV of
       zero are set by the step control.
   * - U2
     - At ss_cold the transistors read 71.6 dB without noise (third harmonic -74.5 dBc) while the
       model, whose input entered only through kin, read 80.4 dB on the same record.
     - serious
     - The model's fit takes the input's square and cube and the odd third-order terms that cross
       the input with x1 and the bit, from dump runs at held x1 (design failure note on the model
       without the input's cube). The cube came from the OTA's second stage, which the DAC packets
       cut off at ss_cold; it now runs at twice its current (design failure note on the input path
       at ss_cold).
     - model and model_sine at every corner. The transistor sine runs of the circuit as it stands
       were started three times and none has finished (signoff/pending, transistor_sndr and
       transistor_sndr_ss_cold).
   * - U4
     - Records, captions and plots named run folders by absolute paths of the machine.
     - moderate
     - A record names a run folder inside the project or is refused (arlem.records), and the
       records were made again under build/.
     - pytest (a folder outside the project is refused), doc/records.
   * - U5
     - The analog configuration of the drawn frontend cannot pass while the blocks that its
       benches use are undrawn.
     - serious
     - signoff/arlem_bias.toml and signoff/arlem_gmc.toml run the locked rows of the bias and the
       gm-C stage, and make check runs every configuration. Each row stands in signoff/pending
       with its schematic figure until its blocks are drawn.
     - signoff run of every configuration. Open until the blocks are drawn.
   * - V1
     - gmc_loop opened the common-mode loop by instantiating arlem_gmc_core and arlem_gmc_cmfb,
       which one flat extracted arlem_gmc would not supply.
     - serious
     - arlem_gmc_core and arlem_gmc_cmfb are the leaf cells, each in its own file with NCM on a
       pin, listed in every configuration, and arlem_gmc is the level above that the decks include.
     - gmc_loop: 116.8 to 117.6 deg, as before the split.
   * - V2
     - arlem_bias took the parameter lset, which an extracted cell cannot take.
     - serious
     - The cell fixes its reference resistor at 118 um. The injection-against-bias record runs on a
       schematic copy with the resistor swept, made by mk/datasheet.mk, and says so.
     - injection at tt, 0.0130 % before and after; the records' source line.
   * - W1
     - A transistor sine record of 8192 periods after 256 costs more than a working session holds,
       and three starts of the 4096-period record beside other runs never ended.
     - serious
     - The record is 5 cycles in 4096 periods after 256. The sine deck pauses after 100 periods to
       print its CPU time, and make sine-corner projects the record from it and stops it past
       SINE_LIMIT_MIN (design failure note on the sine records that did not finish).
     - The projection on a record at ff_hot at the default tolerance (3.1 CPU-s a period, stopped
       for CI) and pytest of the watch. Open: no record of the circuit as it stands
       (signoff/pending, transistor_sndr rows).
   * - W2
     - The clean-clone CI takes 54 to 118 minutes on 8 cores, too long for a machine with 2 cores.
     - serious
     - Not taken in this step, which is the worst corner's. A whole modulator run now takes 5
       CPU-minutes at each corner on a lightly loaded machine.
     - The clean-clone CI run, timed in the README. Open.
   * - W3
     - The input path's note gave its figures from scratch scripts that the project does not contain.
     - moderate
     - make input-hd3 CORNER=C runs the dump windows on the extracted frontend and prints m(vin)'s
       third harmonic and its parts, with a known-answer test. The note is remade on it and says
       which older figures cannot be repeated.
     - make input-hd3 at every corner: -139.6 (below its -126 dBc floor), -101.7 and -98.2 dBc;
       tests/test_inputpath.py.
   * - W4
     - The README was 34 kB of history with one table of mixed sources.
     - moderate
     - The README holds the IP, its diagram and one results table from one named clean-clone run.
       The history went to the design failure notes, the DAC gain error and doc/simulation_cost.md.
     - Reading the README.
   * - W5
     - The supply is 158 uW at tt, 112 uW of it the OTA's class-A second stage.
     - moderate
     - A later step: a class-AB second stage and a power-down mode.
     - supply_power. Open.
   * - W6
     - At ff_hot two bits of 4096 flipped about 50 ns after the strobe, after the sequencer had
       sampled BIT, so the bench read bits that the DAC had not used (34.6 dB).
     - serious
     - One flop takes BIT and drives DOUT and every dump's polarity (Y1). Every loop deck reads DOUT
       and counts the periods whose DAC charge or BIT disagrees with it (Y2). The sine deck runs at
       reltol 3e-5, chosen by a replay of the loop's y into the comparator (Y3, design failure note
       on the comparator's output flipping after the sample).
     - Rows dac_disagreements and sequencer_bit_flops; make comparator-replay. Open: the record at
       ff_hot (signoff/pending, transistor_sndr_ff_hot, loop_tolerance_in_a_record).
   * - W7
     - With the two bits set right, ff_hot read 70.7 dB without noise while the model read 79.3 dB.
     - serious
     - At ff_hot the OTA's output common mode sits at 0.61 V, and a packet that drives the lower
       output toward ground loses more charge. The fit's state sweep stays in the loop's range and
       takes s (push4 (s x1)^4 + push5 (s x1)^5), so its residual falls from 45.9 to 18.9 uV (design
       failure note on the packet charge against the OTA's low output at ff_hot). The model still
       reads 80.8 dB, so this is not the cause of the 70.7 dB. A cmfb diode of w 0.8 is proposed and
       not drawn.
     - model and model_sine at ff_hot. Open: the ff_hot record of the circuit as it stands.
   * - Y1
     - bit_in reached the period's bit and the two dumps of cap 0 (nine flops in SINGLE mode) at
       one edge, so a BIT moving in their setup window could split them in silicon.
     - serious
     - BIT is taken by one flop, DOUT, which sets every dump's polarity. Unit 0 dumps from the next
       rising edge, one slot after the strobe, to the falling edge where unit 2's packet starts, so
       the excess delay grows by Ts/32 of centroid and a1 by 2 %, inside the loop's flat range.
       A first cut that ended unit 0's window half a slot into unit 1's packet raised the gain
       error at ss_cold to 1.84 % (design failure note on the slot-0 unit's window).
     - The sequencer's testbench (DOUT, schedule, late flips of BIT), the flow's bit_in_flops
       (row sequencer_bit_flops, 1 at both corners), DOUT's output delay in the SDC, and the loop
       rows of the clean-clone CI run.
   * - Y2
     - A count of disagreeing periods taken from the sequencer's own record compares a flop with
       itself.
     - serious
     - The count comes from x1 read one slot-clock half-period after each strobe, fitted to a
       constant, the input and a step per DOUT, and a period that misses by more than the step is
       counted, beside BIT mid-period against DOUT and BIT's latest edge.
     - Row dac_disagreements (0) on the modulator bench, the same figures in the sine deck and
       model_agreement; pytest with one planted flip in a deck log and in a raw record.
   * - Y3
     - A short comparator deck without d_cosim, its bridges, xtrtol=3 and the loop's step limit
       cannot prove a loop tolerance.
     - serious
     - benches/comparator_replay.sp replays 210 cases of the ff_hot loop's y with the sequencer in
       d_cosim and the loop's solver settings. reltol 3e-5 is the loosest at which every strobe
       outside 0.5 mV decides as at 1e-6 and no Q edge comes later than 30 ns in every case file.
     - make comparator-replay. Open: the test inside a whole ff_hot record.
   * - Y4
     - The records and the closing CI do not fit one session if the tolerance costs much more.
     - serious
     - Each record prints its CPU time after 100 periods and is projected against SINE_LIMIT_MIN.
       reltol 3e-5 costs 2.4 times the default in the modulator deck. The sine deck at ff_hot
       printed 7.75 CPU-s a period over its first 100 periods on an idle machine (3.2 at the
       default, whatever its clock source and time step), 562 CPU-minutes projected, and the
       watch stopped it against the 300-minute limit.
     - The replay's cost runs; the sine deck's early CPU line.
   * - Y5
     - The tight tolerance in every loop deck would add to a CI already over its budget.
     - serious
     - Whole modulator runs at reltol 3e-5 move the corrected mean by at most 0.017 % FS at every
       corner. The plain mean moved by two bits at ff_hot, which two diverging runs always may, and
       it judges no tolerance (V3), so the modulator deck keeps the default and CI gains no
       CPU-minutes from it.
     - The replay note's whole runs at the three corners.
   * - Z1
     - The injection figures named no x1 state; at ff_hot packet charge depends on x1.
     - minor
     - Each states one period of dumps with a fixed bit from x1 = 0, input at its dc value.
     - Datasheet tables and curve, README Results.
