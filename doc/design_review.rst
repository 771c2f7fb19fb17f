Design review
=============

The findings R1 to R9 came from reading the requirements and the plan before design work, working
concrete cases by arithmetic, with no circuit simulated. The table keeps each finding
with its failing case, its severity, the fix carried into the plan and the test or run that covers
it. A second reading of the plan added the cases Q1 to Q5, a review of the first transistor loop
added R10 to R17, and the drawn PFD and pump and the model's agreement added R18 to R21. A review of
the logic, model, layout and flow added R24 to R34, and a review of the changed plan R35 to R39.
The table holds R28 to R31, R33 and R37, which concern the control logic, its flow and the CI
time; R24 to R27, R32, R34, R35, R36, R38 and R39 (oscillator supply, regulator, PFD drive and
layout, the model's offset, the crossings, the tap current, the preset sink) are not built yet and
are not in the table. Findings of the project's own runs carry the letter D. "Not run
yet" means the covering test does not exist yet; such items are also on the pending list. Model figures are from the model bench and the logic bench, schematic figures from
the block benches, each in `signoff sim` at the corner named.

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
     - Loop equations over the grid, and the model bench at every corner with the fitted parameters and
       the pump trim table: bandwidth 0.80 to 1.31 MHz over the bands, peaking at most 0.92 dB, each
       checked against the model's own step response within 2.8 % (rows bw_min, bw_max, peaking). The
       planted fault lpf_c1_units (C1 drawn at a tenth) moves peaking to 7.35 dB (model bench at tt
       on a patched copy).
   * - R2
     - A bit stays set when the count exceeds 256, so the chosen band is fast by up to a band step
       plus a count. With down-spread the loop must pull 50 MHz below vmid, beyond a 60 MHz band
       centred on vmid.
     - breaks spread mode and cold lock
     - Search at the middle of the spread, a fifth count that keeps the nearer code, at least 36 MHz
       of reach each side of vmid in every band over vtune 0.4-1.4 V, band step under 28 MHz, Kvco
       38-85 MHz/V at the lock points.
     - vco bench (reach_below_min_mhz, reach_above_min_mhz, band_step_max_mhz, Kvco figures) at every
       corner and at -40 and 125 C. Model case band_boundary (target at a band boundary with spread on,
       vtune within 0.4-1.4 V, lock holds) in the logic bench and the model bench at every corner.
   * - R3
     - mmd_rst as a clk_div output holds the divider and stops the clock that would release it.
     - breaks cold start and relock
     - mmd_rst in the clk_ref domain, released on a clk_ref edge.
     - Logic and model benches: every case checks that clk_div stops only during the mmd_rst pulse,
       resumes one ratio later and that lock follows; tests/rtl/tb_sscg_ctrl.sv checks one pulse of one
       or two clk_ref cycles at closure and after a dropout.
   * - R4
     - hold and lock registered in clk_ref cannot change while the reference is missing, and the
       pump sinks current through the whole gap.
     - breaks the dropout mode
     - The reference-loss detector raises hold and clears lock asynchronously.
     - Model case dropout_locked (eight 200 ns gaps): hold at most 44 ns after the last reference edge,
       lock low in the gap, settled vtune moved at most 7.8 mV, relock at most 0.78 us at tt (logic
       bench); the model bench runs it at every corner. tb_sscg_ctrl dropout: hold 40.6 ns after the
       last edge.
   * - R5
     - A clk_ref toggle synchronised into clk_div is sampled inside its transition, so three missed
       edges in a row occur about 10^7 times a second in lock.
     - breaks locked operation
     - 3-bit Gray count of clk_ref edges, fire when it has not advanced over 3 clk_div cycles.
     - Model case long_lock: no reference loss over 10^5 locked cycles with the modulator's time error
       and the fitted divider delay (0.70 ns at tt); tb_sscg_ctrl noloss over 100 000 locked cycles with
       spread.
   * - R6
     - With hold high every cycle reads in-window, so lock rises during the search.
     - false lock
     - The lock detector counts only after loop closure and is cleared while hold or preset is high.
     - tests/test_rtl.py (lock detector held off until enabled, cleared by hold and preset) and the
       check in every model case that lock is never high while hold is high and that spread follows a
       lock after closure.
   * - R7
     - A write of N beyond the reach while running leaves the loop unlocked with no way back.
     - breaks register writes
     - A write to N or the bank override restarts the sequence at the search.
     - Model case n_steps (24.8 to 25.8 and back, lock within 25 us of each write, fail low) at every
       corner; tb_sscg_ctrl band_ends and spread_restart.
   * - R8
     - The cells read p late in the cycle, and a slow modulator path may change p mid-read, which
       zero-delay logic in co-simulation hides.
     - count errors hidden
     - p and pext leave flops directly, settle within 2 ns of clk_div, and each cell latches its
       bit on its own modulus signal.
     - mmd bench at every corner (rows mmd_counts, mmd_counts_3ghz, mmd_small_swing and
       mmd_safe_window), loop bench count_errors at every corner. p and pext leave flops directly in
       sscg_ctrl. Routed logic (flow bench, own row p_settle): the latest p and pext arrival after
       clk_div is 1.812 ns at the slow library corner and 0.603 ns at the fast one.
   * - R9
     - Whole transistor loop runs of 2.5-3 us can pass 30 minutes.
     - risk of time-out
     - Every whole-loop run covers 2 us or less, settle uses phase-domain oscillator and divider.
     - lock bench 1.1 us of whole loop (0.25 us to settle, then 64 cycles), its wall and CPU time
       printed with its figures; settle bench on phase-domain oscillator and divider at every corner;
       agree bench 0.6 us after the step at every corner (1225 to 1597 s of wall time a corner in make
       ci).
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
     - fail rises when lock drops with neither a loss nor a write (sscg_ctrl). Model case out_of_reach
       ends in fail at every corner; at tt the search's count check refuses that reference before any
       slip, since band 0 reaches 87 MHz above its vmid frequency. tb_sscg_ctrl slip case.
   * - Q3
     - Range, reach and the model could count vtune values that the pump cannot drive.
     - range rows pass on unreachable tuning
     - Range, overlap and reach are measured over vtune 0.4-1.4 V only. The model's pump currents are
       to be tables against output voltage.
     - vco bench (0.4-1.4 V only). The model's pump has Iup and Idn as tables against its output voltage
       and trim code, measured by the model bench at the corner.
   * - Q4
     - Spread enabled by register after an unspread search needs 37 MHz below vmid, beyond the
       guaranteed 36 MHz.
     - lock lost when spread is enabled
     - The search always aims at N times 0.9975, spread or not.
     - sscg_ctrl runs the modulator at N minus half the spread depth in every count. Model case
       spread_after (spread enabled after an unspread search) at every corner.
   * - Q5
     - A 200 ns reference dropout during a search count adds about 20 counts and picks a band 50 MHz
       from the target.
     - fail with a good reference
     - A reference loss before the search has finished restarts the search from its first bit and
       re-arms the timeout. The logic bench gets this case.
     - Model case dropout_search (restarts at code 1000 and locks) at every corner; tb_sscg_ctrl
       search_dropout.
   * - R10
     - The full sequencer reaches closure only after about 16 us, far beyond a whole transistor loop
       run, and realignment at closure would remove the preset phase error.
     - breaks the transistor loop runs
     - The lock, loop, agree and settle benches start closed and run the modulator, spread, lock
       detector and reference-loss detector through a bench wrapper (benches/rtl/loop_logic.sv) built
       from the rtl/ module files. No test port in the product.
     - tests/test_rtl.py: the wrapper's build defines every product module from its own rtl/ file, and a
       planted copy is caught. lock, loop and settle benches at their corners on that wrapper.
   * - R11
     - At Kvco 107 MHz/V and N = 25.8 the bandwidth is 0.627 MHz, and 0.573 MHz with Icp R1 8 % low.
     - locked row unreachable
     - trim[1:0] on the pump: two switched segments (10 and 20 uA) of its sources, pairs and dummies,
       1/7 of Icp a step. The logic drives it from a table by band code, reset value 32'h55000000 (code
       1 in bands 12 to 15), chosen with the loop equations at the vco bench's gains.
     - model bench at every corner with the table in force: 0.80 to 1.31 MHz, at most 0.92 dB. cpmatch
       prints the currents at every code (70.5, 80.6, 90.6 and 100.7 uA up at tt).
   * - R12
     - Spread written off at the bottom of the triangle steps N by 0.5 % and drops lock some 30 cycles
       later.
     - false fail
     - Spread starts and stops only at the top of the triangle (spread_profile).
     - Model case spread_off at every corner; tb_sscg_ctrl spread (offset steps at most one step).
   * - R13
     - Acquisition from 30 MHz off with R1 C1 near 2.8 us takes up to 7.3 us at slow, beyond a timeout
       sized from 4 us.
     - fail on a good reference
     - Timeout of 1000 reference cycles (10 us) from closure.
     - Model case acquisition (30 MHz from the band's vmid frequency) at every corner: lock 3.91 us
       after closure at tt. tb_sscg_ctrl registers: fail 10 us after closure.
   * - R14
     - Holding the divider for as long as hold is high stops every search count.
     - breaks cold start
     - mmd_rst is a pulse of REALIGN_CYCLES (2) clk_ref cycles at closure and after a dropout; the
       divider runs during the search.
     - Model case check search_counts_in_reach in every case, cold_start at every corner (lock 16.5 to
       18.6 us after reset release).
   * - R15
     - The first loop's CI cost about 430 core-minutes before the model, agree, settle, layout and flow
       benches, over 3 hours on a 2-core machine.
     - no landing on a 2-core machine
     - Pump sweeps from one operating point of the bias block, one ngspice session per oscillator
       characterisation, loop presets on it, shorter steps and saved vectors in the block benches, the
       longest benches listed first.
     - CPU time of each `signoff run` recorded by make ci and written beside the README's table:
       177 core-minutes on a clean clone of 6ca0d92 and 232 on edf9155 with the same decks (from
       about 430), so not reliably under the 200 (pending list; agree 54 to 71 core-minutes is the
       largest). With the drawn PFD and pump extracted the run of c77d7c7 took 421. The extraction is
       now simulated with its parallel fingers merged (the same waveforms in about two thirds of the
       CPU), the pump's trimmed codes are swept at the corners only and the spur bench's first trials
       span the drawn blocks' offsets; the logic's flow adds about 58 (pending list, with the figure
       of the latest clean-clone run).
   * - R16
     - The spur bench stood a capacitor in for the oscillator's vtune input and missed the taps'
       current; its tone fit read carrier feed-through.
     - spur figure misses a load
     - pfdcp loads vtune with the oscillating vco cell in the band of the search, places the offset for
       the taps' current and fits the tone on carrier-cycle means.
     - tests/test_spur.py (a 2.5 GHz component added to a known tone is ignored); pfdcp at every corner
       and 10 mismatch samples.
   * - R17
     - The output buffer stopped switching at ss and -40 C (0.05 to 1.24 V).
     - clock lost in range
     - CML tail 280 uA and a smaller inverter chain (outbuf note).
     - outbuf rows at -40 and 125 C at every corner (worst 45.6 % and 54.0 % at slow, 5.30 mW at fast
       and 125 C) and the four crossing runs.
   * - R18
     - Five PFD rail resistors (W 1 and W 2) had widths that the kit's res_high_po is not made in, so
       they could not be drawn and LVS failed.
     - block cannot be built
     - The five take kit widths (1.41 and 2.85 um) at the lengths that give the same resistance at tt.
       The other blocks still hold W 1 resistors (pending list).
     - lvs of pfd in `signoff run signoff/pfdcp.toml`.
   * - R19
     - The drawn PFD's wiring on its CML outputs and converter nodes lengthens the up and dn pulses by
       0.40 to 0.60 ns and the lock offset by 0.13 to 0.19 ns, and raises the 100 MHz tone by about
       6 dB. At ss, 1.71 V and -40 C the dn driver no longer turns the pump's dn pair fully on and the
       lock offset moves to about -0.66 ns.
     - lock window margin, crossing lost
     - Not fixed yet: the PFD's gates and dn driver are to be sized for the drawn wiring (pending
       list). Every row that holds the PFD is now judged on its extracted netlist.
     - pfdcp, lockwin, loop, lock, settle, model and agree benches in the models configuration with
       the extracted pfd and cp; the slow_cold crossing of the pfdcp bench (scratch configuration,
       PFD note).
   * - R20
     - The drawn pump could lose the match of its sources and steering pairs to gradients and
       unequal wiring on out and dum.
     - mismatch and spur
     - Common-centroid source arrays with end dummies in guard rings, steering pairs and their twins
       mirrored about one axis, out and dum on mirrored tracks (pump note).
     - pump_match of `signoff run signoff/pfdcp.toml` at every corner (PFD and pump extracted:
       0.333, 1.059 and 0.277 % against 0.339, 1.096 and 0.271 % on the schematics) and the planted
       centroid-map slip, caught by lvs.
   * - R21
     - The model seemed to miss the transistor loop's overshoot after the phase step by 22 % of the
       step at fast.
     - model cannot stand in for the loop
     - The difference was the bench's start: a VREG jump from the tank's initial condition, a preset 5
       to 12 MHz off and the divider's reset cycles inside the closed loop. Loop decks now start the
       tank from operating-point currents, the preset reads the oscillator settled, and the agree
       bench starts locked with the model repeating its start (model note).
     - agree bench at every corner (row model_agreement): 8.2, 12.2 and 8.1 % at tt, slow and fast
       with the schematic PFD, 20.3, 38.7 and 17.6 % with the drawn PFD and pump extracted, whose lock
       offset the model does not carry yet (pending list). A model with the PFD's own delays and the
       pump's switching charge gave 9.23, 9.44 and 5.44 % (signoff sim, one corner each) but misses
       model_cases at slow, so it is kept off the main line (model note).
   * - R22
     - The top level had one enable for the bias block and the regulator, and a divider reset of the
       opposite sense to the logic's mmd_rst, so connected to the logic the regulator would start
       with the bias and the divider would run only while held.
     - start-up sequence and divider lost at integration
     - en_bias_l and en_reg_l through their own kit buffers, and mmd_rst_l through a kit inverter into
       the divider's rstn (failure note top-enable-reset-pins).
     - loop bench at tt before and after (hold10 1.00153 and 1.00158 ns); every loop deck drives the
       new pins. The two enables in sequence are run in the model only.
   * - R23
     - The regulator's output noise (0.66 uV/rtHz at 1 MHz) reaches the oscillator through its
       pushing (-193 MHz/V, as large as Kvco, because the varactors' gates sit on the tank's DC level,
       which is VREG), and the loop does not remove it above its bandwidth.
     - jitter 20.4 ps rms against 2.5
     - Not fixed yet: the regulator's noise or the pushing must fall by about 22 dB (jitter note and
       failure note jitter-regulator-noise).
     - jitter budget of the model bench at tt (row jitter, an estimate from .noise and the
       oscillator's impulse sensitivity).
   * - R28
     - A write of N or of the override while the reference is lost leaves the spread request set,
       and the way from the recovery to the search does not clear it, so after the new search the
       spread starts at closure with lock low (20 divided cycles of spread before lock in a scratch
       case of the control testbench).
     - spread starts before lock
     - Every restart and the way into the search clear the spread request (failure note
       logic-recovery-write-spread).
     - Control testbench case recover_write (34 divided cycles of spread before lock without the
       fix, none with it). The planted fault spread_at_closure (the end of the realignment pulse
       copies spread_en into the spread request) is aimed at the logic bench and caught there
       (failures 2 in a run on a patched copy: spread_on and band_boundary).
   * - R29
     - The model testbench's spread-after-lock check waited 512 divided cycles after closure while
       lock came 2.4 us after it, and the spread-off case never checked the stop at the top of the
       triangle, so a spread started at closure or stopped at once passed.
     - spread rules untested
     - From a closure after a search until lock the modulator input must equal N with the spread
       stopped, the input moves by at most one step a divided cycle with the loop closed, and the
       offset is zero on the cycle the spread stops (failure note
       logic-spread-checks-that-cannot-fail).
     - The R28 fault fails the logic bench and the model testbench's cases (2 failures), and passes
       the old testbench (0). A scratch mutation that stops the spread at once fails the spread-off
       case twice (spread_steps, spread_stops_at_top), and one that stops it at the next turning
       point fails it three times since the case writes spread off on the way down.
   * - R30
     - The logic routed to 6663 cells, 686 flops and 61002 um2: four constant multipliers fed
       40-bit registers every cycle, every adder of 10 bits or more became a prefix adder, and the
       word to the divided clock was held twice. The flow took 57.9 core-minutes.
     - flow CPU, area, power
     - The spread's step is worked out once per write of N by shift and add, the triangle has a
       fixed half period of 1587 divided cycles, one word is held and crossed, and every adder
       outside the modulator's sums and the profile's level is 12 bits or less (failure note
       logic-size). The floorplan, clock tree and router settings follow the smaller logic.
     - Flow bench: cell count, area and its own CPU time (logic note, Flow); rows setup_slow,
       setup_fast, hold_slow, hold_fast, route_violations and p_settle. The profile's level first
       missed setup at slow by 0.56 ns (failure note logic-profile-ripple).
   * - R31
     - The logic's 34.5 mW was OpenSTA's default activity with clk_div at 7 ns, not a measurement.
     - power unknown
     - The routed netlist runs in the model testbench over search, lock and 40 us of spread, and
       OpenSTA reads its VCD with the typical library and the routed parasitics.
     - Flow bench, row logic_power (at most 3 mW). The datasheet's total power adds it to the
       loop's power row.
   * - R33
     - The same commit's sign-off run took 311.8 core-minutes on one machine and about 70 on
       another of the same kind.
     - a slow 2-core machine could not land
     - Each CI run prints its CPU time with the machine's processor and core count (tools/cputime.py).
     - The CPU table of the README, with the processor and core count of its run.
   * - R37
     - The plan's CPU split did not add up on the slower machine and had no line for the faults.
     - no landing on a slow 2-core machine
     - The cuts of the split: the smaller logic's flow (57.9 to about 12 to 19 core-minutes), four
       locked cycles before agree's step instead of eight, saved vectors and SPICE's own trtol in
       the loop decks, a preset that runs one band over the grid, transient staircases for the pump
       sweeps, a noise deck of its own for the jitter budget's pair and tail copies, and KLU in the
       decks that hold the drawn PFD and pump. The benches are listed longest first.
     - The recorded CPU time of the CI run (README); what stays over 200 core-minutes is on the
       pending list with its figures.
   * - D1
     - The datasheet gave the lock time at slow as met, from a model without the PFD and pump's
       lock offset.
     - misleading sheet
     - The row's conditions say so, and Limitations gives 25.39 us with the offset.
     - Datasheet, Loop dynamics.
   * - D2
     - VREG was 67 to 234 mV low at the first search count, because the reference filter charged from
       a 137 kOhm vref.
     - search counts pushed oscillator
     - vref 17 kOhm, BIAS_WAIT 150.
     - Row startup_vreg_settled; model row startup_band.
   * - D3
     - Phase errors held for 40 cycles read inside up to 1.25 ns at tt and fast. The window bench
       only alternated errors.
     - lock above 1.2 ns
     - Open: PFD input edge rate, replica timing. Three attempts.
     - Row lockwin_held_inside.
