* Behavioural charge pump for the behavioural loop only
*
* Icp is ratio times the bias current into ib. Up and dn are read from their differential pairs.
* The currents fade over the last 0.2 V to each rail, and preset ties out to vmid through rpreset
* with the pump off.

.subckt cp_beh VDD VSS up upb dn dnb ib preset vmid out ratio=10 rpreset=1k

.func sstep(x) {min(max(x, 0), 1) * min(max(x, 0), 1) * (3 - 2 * min(max(x, 0), 1))}
.func level(x) {min(max(x, 0), 1)}

* BIAS INPUT
Vib ib ibsense 0
Rib ibsense VSS 35k

* PUMP
Bpump VSS out I = ratio * i(Vib) * (1 - level(v(preset,VSS) / v(VDD,VSS)))
+ * (level(0.5 + 0.5 * v(up,upb) / v(VDD,VSS)) * sstep((v(VDD,VSS) - v(out,VSS)) / 0.2)
+  - level(0.5 + 0.5 * v(dn,dnb) / v(VDD,VSS)) * sstep(v(out,VSS) / 0.2))

* PRESET
Bpreset vmid out I = level(v(preset,VSS) / v(VDD,VSS)) * v(vmid,out) / rpreset

.ends cp_beh
