* Phase-domain multi-modulus divider on the phase node of vco_beh (1 V per cycle)
*
* Two stores hold integer phase marks, the start of the running cycle and its end, and state says
* which is which. The end store is loaded with start + ratio while the count from the start passes
* 5 to 7.5 cycles, so p and pext must settle within 5 oscillator cycles of the divided edge. Marks
* are rounded to integers where they are used, so the loading need not be exact and no count is
* integrated: the edge comes when ph crosses the end mark. Ratio is 16 + p[3:0], or 8 + p[2:0]
* with pext high. rstn low holds the output low, and the first edge comes one ratio after release.
* The divider works on the phase less lag cycles, so every edge comes lag cycles late.

.subckt mmd_beh VDD VSS ph p3 p2 p1 p0 pext rstn out rout=100 wedge=0.25 lag=0

.func sstep(x) {min(max(x, 0), 1) * min(max(x, 0), 1) * (3 - 2 * min(max(x, 0), 1))}
.func mark(x) {floor(x + 0.5)}
.func window(count) {sstep((count - 5) / 0.5) * sstep((7.5 - count) / 0.5)}
.func loaded(count) {sstep((count - 7.6) / 0.2)}
.func passed(count) {min(max(count / wedge + 0.5, 0), 1)}

* RATIO
Bratio ratio VSS V = v(pext,VSS) > 0.5 * v(VDD,VSS)
+ ? 8 + (v(p2,VSS) > 0.5 * v(VDD,VSS) ? 4 : 0) + (v(p1,VSS) > 0.5 * v(VDD,VSS) ? 2 : 0)
+   + (v(p0,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0)
+ : 16 + (v(p3,VSS) > 0.5 * v(VDD,VSS) ? 8 : 0) + (v(p2,VSS) > 0.5 * v(VDD,VSS) ? 4 : 0)
+   + (v(p1,VSS) > 0.5 * v(VDD,VSS) ? 2 : 0) + (v(p0,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0)
Brun run VSS V = sstep((v(rstn,VSS) / v(VDD,VSS) - 0.3) / 0.4)

* COUNTS FROM EACH MARK
Bdelayed phd VSS V = v(ph,VSS) - lag
Bcount0 count0 VSS V = v(phd,VSS) - mark(v(mark0,VSS))
Bcount1 count1 VSS V = v(phd,VSS) - mark(v(mark1,VSS))
Bselect select VSS V = sstep((v(state,VSS) - 0.3) / 0.4)

* MARK STORES
* in reset store 0 follows the phase and store 1 waits far ahead of it
Bload0 VSS mark0 I = 1e-5 * ((1 - v(run,VSS)) * (v(phd,VSS) - v(mark0,VSS))
+ + v(run,VSS) * v(select,VSS) * window(v(count1,VSS)) * (mark(v(mark1,VSS)) + v(ratio,VSS) - v(mark0,VSS)))
Bload1 VSS mark1 I = 1e-5 * ((1 - v(run,VSS)) * (v(phd,VSS) + 100 - v(mark1,VSS))
+ + v(run,VSS) * (1 - v(select,VSS)) * window(v(count0,VSS)) * (mark(v(mark0,VSS)) + v(ratio,VSS) - v(mark1,VSS)))
Cmark0 mark0 VSS 1f
Cmark1 mark1 VSS 1f
Rmark0 mark0 VSS 1e15
Rmark1 mark1 VSS 1e15

* END CROSSINGS
* guarded until the end store is loaded, because on its way it sweeps across the phase
Bcross0 cross0 VSS V = v(run,VSS) * loaded(v(count0,VSS)) * passed(v(count1,VSS))
Bcross1 cross1 VSS V = v(run,VSS) * loaded(v(count1,VSS)) * passed(v(count0,VSS))

* STATE AND ARMED LATCHES
* The output edge comes from the crossing itself, so state may take 200 ps. armed is faster, so
* that the first pulse does not dip while state turns over.
Bstate VSS state I = 5e-6 * (v(cross0,VSS) * (1 - v(state,VSS)) - (v(cross1,VSS) + 1 - v(run,VSS)) * v(state,VSS))
Cstate state VSS 1f
Rstate state VSS 1e15
Barmed VSS armed I = 2e-5 * ((v(cross0,VSS) + v(cross1,VSS)) * (1 - v(armed,VSS)) - (1 - v(run,VSS)) * v(armed,VSS))
Carmed armed VSS 1f
Rarmed armed VSS 1e15
Bready ready VSS V = sstep((v(armed,VSS) - 0.1) / 0.2)

* OUTPUT
* The rise is a linear ramp of the phase over wedge cycles, centred on the end mark, and no state
* enters it. It is exact at every time point, so the crossing interpolates exactly while the time
* step stays below half the ramp. The output stays high for the first half of the next cycle.
Bhigh high VSS V = (1 - v(select,VSS)) * max(v(cross0,VSS),
+   v(ready,VSS) * v(run,VSS) * sstep((0.5 * v(ratio,VSS) - v(count0,VSS)) / 0.5 + 0.5))
+ + v(select,VSS) * max(v(cross1,VSS),
+   v(ready,VSS) * v(run,VSS) * sstep((0.5 * v(ratio,VSS) - v(count1,VSS)) / 0.5 + 0.5))
Bout drive VSS V = v(VDD,VSS) * v(high,VSS)
Rout drive out {rout}

.ends mmd_beh
