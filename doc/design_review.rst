Design review
=============

The findings R1 to R9 came from reading the requirements and the plan before design work, working
concrete cases by arithmetic, with no circuit simulated. The table keeps each finding
with its failing case, its severity, the fix carried into the plan and the test or run that covers
it. A second reading of the plan added the cases Q1 to Q5 below. "Not run yet" means the covering
test does not exist yet; such items are also on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - First-cut filter (R1 10 kOhm, C1 80 pF) peaks 1.8 to 2.8 dB over Kvco 45-80 MHz/V and the
       R1 C1 corners, against 1.5 dB. A type-II loop peaks about 2 dB at 55 degrees, so a phase
       margin rule does not bound peaking.
     - locked row unreachable
     - Zero about ten times below crossover (R1 9.2 kOhm, C1 300 pF, C2 7.6 pF, R3 7.4 kOhm,
       C3 1.5 pF as a first cut), filter sized from the measured Kvco and Icp, peaking computed
       directly over the corner grid.
     - Loop equations over the grid, and at the measured Icp (70.5 uA) and Kvco (107 to 218 MHz/V):
       0.64 to 1.32 MHz, at most 0.96 dB (the loop note, Transistor loop). The model's rows bw_min,
       bw_max and peaking: not run yet.
   * - R2
     - A bit stays set when the count exceeds 256, so the chosen band is fast by up to a band step
       plus a count. With down-spread the loop must pull 50 MHz below vmid, beyond a 60 MHz band
       centred on vmid.
     - breaks spread mode and cold lock
     - Search at the middle of the spread, a fifth count that keeps the nearer code, at least 36 MHz
       of reach each side of vmid in every band over vtune 0.4-1.4 V, band step under 28 MHz, Kvco
       38-85 MHz/V at the lock points.
     - vco bench (reach_below_min_mhz, reach_above_min_mhz, band_step_max_mhz, Kvco figures) at every
       corner and at -40 and 125 C. The model case at a band boundary: not run yet.
   * - R3
     - mmd_rst as a clk_div output holds the divider and stops the clock that would release it.
     - breaks cold start and relock
     - mmd_rst in the clk_ref domain, released on a clk_ref edge.
     - Logic and model benches: not run yet (control logic not built).
   * - R4
     - hold and lock registered in clk_ref cannot change while the reference is missing, and the
       pump sinks current through the whole gap.
     - breaks the dropout mode
     - The reference-loss detector raises hold and clears lock asynchronously.
     - RTL and model dropout cases: not run yet.
   * - R5
     - A clk_ref toggle synchronised into clk_div is sampled inside its transition, so three missed
       edges in a row occur about 10^7 times a second in lock.
     - breaks locked operation
     - 3-bit Gray count of clk_ref edges, fire when it has not advanced over 3 clk_div cycles.
     - Logic bench over 10^5 locked cycles: not run yet.
   * - R6
     - With hold high every cycle reads in-window, so lock rises during the search.
     - false lock
     - The lock detector counts only after loop closure and is cleared while hold or preset is high.
     - tests/test_rtl.py (lock detector held off until enabled, cleared by hold and preset). Model
       assertions: not run yet.
   * - R7
     - A write of N beyond the reach while running leaves the loop unlocked with no way back.
     - breaks register writes
     - A write to N or the bank override restarts the sequence at the search.
     - Model case stepping N: not run yet.
   * - R8
     - The cells read p late in the cycle, and a slow modulator path may change p mid-read, which
       zero-delay logic in co-simulation hides.
     - count errors hidden
     - p and pext leave flops directly, settle within 2 ns of clk_div, and each cell latches its
       bit on its own modulus signal.
     - mmd bench at every corner (rows mmd_counts, mmd_counts_3ghz, mmd_small_swing and
       mmd_safe_window, p changes safe up to 2.48 to 2.54 ns after the out edge), loop bench
       count_errors at every corner. Flow report of the p paths: not run yet.
   * - R9
     - Whole transistor loop runs of 2.5-3 us can pass 30 minutes.
     - risk of time-out
     - Every whole-loop run covers 2 us or less, settle uses phase-domain oscillator and divider.
     - lock bench: 1.1 us of whole loop, 1725 s of wall time at tt in the CI sign-off run (the
       README), loop bench at every corner. Settle and agree benches: not run yet.
   * - Q1
     - Locked at -40 C and warmed to 125 C without a new search, the band's reach is used up by the
       search error and spread, and the varactor's drift takes what is left.
     - lock lost over temperature
     - The vco bench takes each band's vmid frequency at one temperature end and requires the band to
       reach it, plus and minus 30 MHz, at the other end.
     - vco bench (drift_margin_min_mhz) at every corner.
   * - Q2
     - A reference 1 MHz above the fastest band passes the count check, locks, slips about every
       2500 cycles and relocks, and fail never rises.
     - unreachable reference looks locked
     - fail rises whenever lock drops with neither a reference loss nor a register write. A model
       case puts the reference just out of reach.
     - Control logic and model: not built yet (rule recorded in the pending list).
   * - Q3
     - Range, reach and the model could count vtune values that the pump cannot drive.
     - range rows pass on unreachable tuning
     - Range, overlap and reach are measured over vtune 0.4-1.4 V only. The model's pump currents are
       to be tables against output voltage.
     - vco bench (0.4-1.4 V only). Model tables: not built yet.
   * - Q4
     - Spread enabled by register after an unspread search needs 37 MHz below vmid, beyond the
       guaranteed 36 MHz.
     - lock lost when spread is enabled
     - The search always aims at N times 0.9975, spread or not.
     - Control logic: not built yet (rule recorded in the pending list).
   * - Q5
     - A 200 ns reference dropout during a search count adds about 20 counts and picks a band 50 MHz
       from the target.
     - fail with a good reference
     - A reference loss before the search has finished restarts the search from its first bit and
       re-arms the timeout. The logic bench gets this case.
     - Control logic: not built yet (rule recorded in the pending list).
