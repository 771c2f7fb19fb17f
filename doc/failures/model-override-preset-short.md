# Band override from power-up closes the loop on a discharged filter

With the band override written before the search, the control logic holds preset only for its
settling wait (24 reference cycles) and then closes the loop. The filter is still discharged from
power-up, because preset charges C1 to vmid through R1 (R1 C1 about 2.8 us at tt, 3.5 us with the
slow corner's resistor and capacitor). In the model's override_cold case C1 stood at 0.38 V at
closure on tests/cases/model_tt.params, and lock came 9.4 us after reset release, within the 10 us
no-lock timeout. On a slow-like file made by hand (Icp 58 uA, Kvco 0.8 times the tt-like one) C1
stood at 0.29 V, the loop had to charge it by 0.6 V while it pulled in, and lock came 12.96 us after
reset release, after the timeout had raised fail on a reference that the band reaches. The case has
not been run on a characterisation at slow.

After a full search C1 has had some 14 us of preset and sits at vmid. From there even a 30 MHz
pull-in takes only 6.9 us (acquisition case, slow-like file) and 4.4 us (model_tt.params).

Fix: the override path of the control logic holds preset for OVERRIDE_WAIT, 1400 reference cycles
(as long as a search), before it closes the loop. On tests/cases/model_tt.params C1 then stands at
0.897 V at closure and override_cold passes (logic bench at tt). The case stays in the logic bench
and the model bench.

Runs: `python3 benches/modelrun.py cases --case override_cold --case acquisition` on
tests/cases/model_tt.params and on the slow-like hand-made file, model.
