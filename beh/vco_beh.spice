* Phase-domain oscillator: integrates fvco(code, vtune) into ph, 1 V per cycle
*
* The including deck defines .func fvco(code, vt) in Hz, one curve per bank code (a fit of the
* vco bench at the corner being run). ph is driven by a buffer, so any load leaves the phase exact.
* ph is left unbounded on purpose. The integral is linear and the divider compares it with integer
* marks, so ngspice's relative tolerance on a node of some thousand volts costs no accuracy.
* The load on vtune is the tap dividers' current, gload (vtune - vload), beside cload.

.subckt vco_beh VREG VSS vtune b3 b2 b1 b0 ph kpush=0 vreg0=1.3 ireg=4.5m vth=0.9 gload=0 vload=0 cload=0

* BANK CODE
Bcode code VSS V = (v(b3,VSS) > vth ? 8 : 0) + (v(b2,VSS) > vth ? 4 : 0) + (v(b1,VSS) > vth ? 2 : 0)
+ + (v(b0,VSS) > vth ? 1 : 0)

* PHASE INTEGRATOR
* held at zero for the operating point, so the phase starts at 0 at time 0
Bfreq VSS phase I = time > 0 ? 1e-12 * (fvco(v(code,VSS), v(vtune,VSS)) + kpush * (v(VREG,VSS) - vreg0)) : 0
Cphase phase VSS 1p
Rphase phase VSS 1e15
Eph ph VSS phase VSS 1

* TUNING INPUT LOAD
Bload vtune VSS I = gload * (v(vtune,VSS) - vload)
Cload vtune VSS {max(cload, 1e-18)}

* REGULATOR LOAD
Breg VREG VSS I = ireg * v(VREG,VSS) / vreg0

.ends vco_beh
