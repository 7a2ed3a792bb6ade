Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and ran no simulation. A second reading of the plan and the specification later added two cases (R1 and R2). Each fault below was fixed in the plan or the design, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 6-clock pedestal, up to 5 clocks of comparator delay and a 2-clock synchroniser put the dark crossing c0 near 13 clocks at slow, above the middle of the first range (12 clocks).
     - serious
     - 4-clock pedestal. Counting in the synchronised frame, so the synchroniser adds nothing. Preamp of at least 8 MHz at slow. c0 must lie between 3 and 10 clocks.
     - channel bench, ``c0_N`` of every column
   * - 2
     - Under a bright image, 310 dummies parked at an old ramp level reconnect to ramp 2 at clock 96 and step it up by about 12 mV, so a column that crossed at 94 toggles again.
     - serious
     - Separate DUM enables. A released dummy returns only in its ramp's next reset window, while RST holds the ramp. On arrival the path connects and the dummy leaves in one step.
     - channel bench with the lumped bank driven by a bright column; logic bench checks that no path and dummy of one ramp are on together
   * - 3
     - A comparator still tripped after a 4-clock reset makes a level-based count read zero for samples 2 to 4, so a bright column reads 9 LSB high.
     - serious
     - Each sample arms only once the synchronised CMP has been seen low after its ramp's release, stops on the first rise after that and ignores later toggles. A sample never seen low counts the whole fall and sets OVF.
     - logic bench, column 12 (CMP held high through each reset gap and 3 clocks beyond)
   * - 4
     - Output sinks of 120 um^2 give 0.26% slope sigma for a pair, so six pairs judged on 30 seeds fail 0.3% in a large share of seed sets.
     - serious
     - Each output sink at least 250 um^2 at gm/Id of at most 6.
     - ramps bench, ``slope_mismatch_XY_pct`` on 30 seeds
   * - 5
     - Ramp 2 falls 124 mV and restarts 0.44 mV low through 220 ohm at slow, and ramps 2, 3 and 4 reset together through shared wiring.
     - minor
     - Reset switch and its own strap at most 150 ohm, with a separate VSTART strap for each ramp.
     - ramps bench, ``restartK_lsb``
   * - 6
     - A 5 MHz preamp leaves 0.49 mV of a 6 mV history after 80 ns, so a ramp-1 column reads 0.2 to 0.37 LSB high.
     - minor
     - Preamp 10 MHz at typical, at least 8 MHz at slow, output clamped near 20 mV input-referred.
     - recovery bench, ``recovery_error_lsb``
   * - 7
     - No transistor run gives the multiple-sampling dark code that the model must match.
     - minor
     - The model bench runs its own one-column conversion of a dark input with MS_EN high.
     - model bench (not built yet, listed as pending)
   * - R1
     - At slow with -2 mV residual offset and a 20 ns preamp, the preamp sits at its clamp after a trip and the ramp resets to only 2 mV above trip. CMP is never seen low, so samples 2 to 8 count the whole fall and set OVF.
     - serious
     - The comparator has an equaliser (EQ) that shorts the preamp outputs and pulls the CS stage low in the fourth and third clocks before each release of the column's ramp. It was reproduced without EQ at tt, where CMP stayed high through every later sample.
     - recovery bench at -2 and +2 mV at every corner; logic bench checks EQ timing
   * - R2
     - A tripped comparator's ramp-side input capacitance changes, and the fixed bank does not, so a column set by 310 neighbours could move by 1.3 LSB while ten real columns show 0.04 LSB.
     - serious
     - The other 310 columns are now one real column lumped 310-fold (finding 9), so a tripped comparator's input and its kickback reach the ramps as 310 columns would.
     - channel bench, whose lumped column crosses late on ramp 1

Review of the first channel
---------------------------

The first channel at typical read 2 LSB high at every corner. A review of its netlists, benches and waveforms found the causes below, and a review of the fixes added findings 14 to 19. Each fix is in the design or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8
     - When 310 columns arrive on a ramp at a selection instant, the ramp steps up by 1.35 to 2.5 mV at tt and fast, and every first sample that crosses after the instant reads the step.
     - serious
     - The selector is designed for the swap as a whole: break-before-make drivers inside the cell, equal switch widths, a series gate pair in front of the comparator input and every dummy, and a single-device dummy-gate reset. EQ before the first signal release comes 14 clocks early, so the comparator's input has recovered before ramp 4 starts.
     - swap bench, rows ``swap_step`` and ``dummy_match``; channel code error
   * - 9
     - The lumped bank's comparator inputs were copies of the dummy, so the dummy's mismatch to a real input never showed on the ramps.
     - serious
     - The other 310 columns are one real column lumped 310-fold, generated from the cell netlists by ``adc/lump.py``. Kit resistors are repeated, because ngspice drops ``m`` on the kit's resistor subcircuits.
     - channel and swap benches
   * - 10
     - Reset and signal samples tripped at levels 0.27 mV apart, because the reset crossings of every column kick the shared biases together.
     - serious
     - See finding 14.
     - channel bench prints each column's trip levels (``trip_difference_mv``, ``reset_trip_spread_mv``); kick bench
   * - 11
     - The inputs were placed for c0 = 7 clocks while c0 moved with the corner, so a column meant for 26 crossed 0.6 clock from the boundary at fast.
     - serious
     - The inputs are placed from each ramp's trimmed slope, c0 of a one-column dark conversion and a table of COL's step against charge, all from short runs at the same corner.
     - channel bench, ``placed_ramp_N`` and ``fraction_N_K``; it fails when a crossing lies within a quarter clock of an edge
   * - 12
     - The ideal channel read COL at one instant, four clocks after the reset trips had kicked it.
     - serious
     - The ideal channel takes COL before clock 50 and before clock 228 (finding 17).
     - channel bench, ``col_settle_*``
   * - 13
     - The schematics were grids of symbols joined by labels.
     - minor
     - The follower, comparator, selector and generator are drawn with wires, signal left to right, supplies at top and bottom, and the generator slice and its MIM units arrayed.
     - reading each cell in xschem; the generator's LVS against its schematic
   * - 14
     - A local bias RC cannot hold 0.1 mV while 320 columns toggle together, and the CS stage put a VBN cascode and a VBP load on its rail-to-rail node.
     - serious
     - No device gated by a shared bias has its drain on a rail-to-rail node.
     - kick bench; channel trip levels
   * - 15
     - Placing the inputs from c0 alone misses the count edges, because the trimmed slope and COL's step per charge move with the corner.
     - serious
     - As finding 11.
     - channel bench
   * - 16
     - Counts are whole clocks, so a ramp-1 sample has only 0.5 mV of margin.
     - serious
     - Count margin: swap step 0.1 mV, dummy match 0.3%, reset crossings within 0.05 mV, and every crossing placed half a clock before its count, with the reset crossings placed by a small charge on FD between clocks 41 and 43.
     - channel bench
   * - 17
     - Reading each sample's input just before its release hides the channel's own disturbance of COL.
     - serious
     - One input per phase, COL before clock 50 and before clock 228. The transfer pulse is clocks 180 to 189, so COL has settled over the 20 clocks before 228.
     - channel bench, ``col_settle_*``
   * - 18
     - The dummy reconnection was written in the counter's frame, two clocks into a four-clock ramp reset.
     - minor
     - The sequencer marks the clock before RST closes on each ramp (``ramp_closing``), and a released dummy returns on the edge on which RST closes.
     - logic bench checks every returning dummy against RST
   * - 19
     - The comparator runs late at the top of the range, because its input common mode falls with the signal.
     - serious
     - The comparator keeps its delay within 0.1 clock over 0 to 240 mV.
     - transfer bench, row ``comparator_range``
   * - 20
     - With the real lumped column, 320 auto-zeroed inputs add about 32 pF to ramp 4 during the pedestal, and 320 AZ switches opening together kick the floating ramp up by about 2 mV. A four-clock pedestal then left the ramp below the stored trip level, and every comparator tripped at the release.
     - serious
     - The pedestal was thirteen clocks of fall (clocks 23 to 35), with the preset ending at clock 17. Finding 22 replaced it with a parked pedestal.
     - channel bench, ``c0_N`` and ``c0_dark`` at every corner
   * - 21
     - A column's ramp input follows its comparator's state while the dummy is fixed. With the W=4 L=1 input pair in triode at the stored level, a path took 21 to 30 fF against 17 to 20 fF for its dummy at tt, so ramp 1 fell 5% slower once 310 bright columns arrived at clock 96 (slow), and its samples read 3 LSB low against the straight-line ideal channel.
     - serious
     - Input pair W=1 L=0.5, with an eighth of the old channel charge, and a pfet dummy device inverted to the rail. The dummy is within -10 to +6% of a path over the span, the states and the corners, so the dummy-match row stays open.
     - swap bench, rows ``swap_step`` and ``dummy_match``; channel bench
   * - 22
     - A dark column converted wrongly. In the dark line it sat within about 0.3 mV of its trip level at every release, so whether a sample armed was decided by sub-mV glitches and the code changed with the simulator's settings. Ramp 4 carries the 320 auto-zeroed inputs during the pedestal, so it fell about 1 mV of its 13, the reset switch kicked it up by 2 mV, and the AZ loops pulled it back before AZ opened.
     - critical
     - The paths park during a fourteen-clock pedestal (clocks 12 to 25), so ramp 4 falls with the dummy load alone, and return thirteen clocks before AZ opens. The charge that the returning inputs share with the floating ramp leaves it a fixed fraction of its fall under VSTART. Every dark release then has 3.7 to 7.3 mV of margin over the corners, and c0 is 7.4 to 9.4 clocks. Finding 28 replaced the parked pedestal.
     - channel bench rows ``release_margin``, ``dark_code_error`` and ``dark_overflow`` at every corner, from the dark line that the placement runs
   * - 23
     - VBN carried the image into every column. The follower sinks and the comparator tails shared it, and a sink that an overexposed pixel drove into triode moved about 15 fC onto it.
     - critical
     - The follower sinks take their own bias line VBL with its own reference and decoupling, and each sink stays in saturation at the lowest COL of an overexposed pixel, held there by a cascode and a COL clamp on a second line VCL. A dark column then moves 0.078, 0.046 and 0.152 mV at tt, slow and fast. At fast 0.117 mV of that is its own movement with dark neighbours, most of it the bench pixel's FD leaking at 85 C, so the row stays listed there.
     - ``overexposed`` bench, row ``overexposed_col_shift`` at every corner; channel code error
   * - 24
     - The ideal channel read COL before clocks 50 and 228, so anything that moved COL before the signal read counted as signal.
     - serious
     - The ideal channel's reset input is the column's own first reset crossing, and its signal input lies below it by the COL step of an isolated column (the gain run, same corner and timing) for the column's charges. The gain run covers 0 to at least 280 mV at every corner.
     - channel bench, ``col_crosstalk_N_mv`` and row ``code_error``
   * - 25
     - The bench's edge check stopped the bench, so signoff recorded ramp choice and code error as not measured.
     - serious
     - The edge distance is the row ``count_margin`` (at least 0.25 clock), and the bench prints every figure whatever it is. The placement aims the middle of each column's samples at the middle of a clock, from every fall of the dark line.
     - channel bench row ``count_margin``
   * - 26
     - The comparator's RIN path measured 176 kohm at the top of the ramp at slow, so RIN lagged the ramp by up to 0.11 clock and the delay changed with the signal.
     - serious
     - Path gate, series pair and their copies in the dummy are W=1.5. The path measures 9.3, 23.8 and 5.5 kohm at tt, slow and fast, the swap step stays at most 0.053 mV, and the comparator range is 0.052 clock at slow.
     - ``rin_path`` bench, row ``rin_path``; transfer bench, row ``comparator_range``; swap bench, row ``swap_step``
   * - 27
     - The channel bench took 60 to over 90 CPU-minutes a corner, because the analog clock forced a breakpoint on every edge and a failing start-up solve cost a minute a run.
     - serious
     - The clock reaches the logic alone, from a ``d_osc`` inside XSPICE. The line decks use KLU with gmin at 1e-14, where the start-up solve converges at once. Each VSTART strap ends in 20 pF at the generator, so the bond wire no longer rings at 3.4 GHz after every reset, which had half the line's time points. The bench took 15 to 19 CPU-minutes a corner then, and takes 19.7 to 24.6 with the two-step auto-zero in the last two clean-clone CI runs, over the 20 that the plan budgets.
     - CPU time printed by the channel bench for every run (``cpu_*_s``, ``cpu_total_min``); clean-clone CI time in the README
   * - 28
     - After a bright line or power-up, dark columns read OVF: floating ramp 4 stored a pedestal that followed the columns' gates.
     - critical
     - AZ1 opens on ramps held at VSTART, AZ2 after six clocks of fall.
     - lines and powerup benches
   * - 29
     - After power-up at slow, with lines 2 and 3 bright, line 3 read 2 LSB off; the datasheet called lines from the second right.
     - minor
     - The datasheet names line 7, 29.1 us after VDD.
     - powerup bench, judged from line 7
