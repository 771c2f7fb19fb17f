* Behavioural tri-state PFD for the behavioural loop only
*
* Inputs are read linearly across the swing, so up and dn rise as the inputs do and the pump
* charge follows the edge midpoints exactly. Each input has an edge flag, armed while the input is
* low and cleared by reset, and a hold that keeps its output high if the input falls first. Up and
* dn fall together from identical states, so any error in the reset cancels in the pump charge.
* hold forces reset.

.subckt pfd_beh VDD VSS ref div hold ib up upb dn dnb upc dnc treset=0.3n rout=100

.func sstep(x) {min(max(x, 0), 1) * min(max(x, 0), 1) * (3 - 2 * min(max(x, 0), 1))}
.func level(x) {min(max(x, 0), 1)}

* BIAS INPUT
Rib ib VSS 35k

* INPUT LEVELS
Bref inref VSS V = level(v(ref,VSS) / v(VDD,VSS))
Bdiv indiv VSS V = level(v(div,VSS) / v(VDD,VSS))

* EDGE FLAGS
* Every set and clear goes through a threshold, so the small remainders that a reset leaves drive
* nothing and the flags behave as logic.
Barmref VSS armref I = 5e-5 * (sstep((0.3 - v(inref,VSS)) / 0.2) * (1 - v(armref,VSS)) - v(reset,VSS) * v(armref,VSS))
Barmdiv VSS armdiv I = 5e-5 * (sstep((0.3 - v(indiv,VSS)) / 0.2) * (1 - v(armdiv,VSS)) - v(reset,VSS) * v(armdiv,VSS))
Carmref armref VSS 1f
Carmdiv armdiv VSS 1f

* HOLDS
Bholdref VSS holdref I = 5e-5 * (sstep((v(inref,VSS) * v(armref,VSS) - 0.3) / 0.4) * (1 - v(holdref,VSS))
+ - v(reset,VSS) * v(holdref,VSS))
Bholddiv VSS holddiv I = 5e-5 * (sstep((v(indiv,VSS) * v(armdiv,VSS) - 0.3) / 0.4) * (1 - v(holddiv,VSS))
+ - v(reset,VSS) * v(holddiv,VSS))
Choldref holdref VSS 1f
Cholddiv holddiv VSS 1f
Rholdref holdref VSS 1e15
Rholddiv holddiv VSS 1e15

Bup uplevel VSS V = max(v(inref,VSS) * v(armref,VSS), v(holdref,VSS))
Bdn dnlevel VSS V = max(v(indiv,VSS) * v(armdiv,VSS), v(holddiv,VSS))

* RESET
* Both high for about treset sets it, and only both fully low clears it, so a reset once begun
* runs to the end.
Bdelay VSS both I = 1e-15 * 0.693 / treset * (sstep((min(v(uplevel,VSS), v(dnlevel,VSS)) - 0.3) / 0.4) * (1 - v(both,VSS))
+ - sstep((0.02 - max(v(uplevel,VSS), v(dnlevel,VSS))) / 0.015) * v(both,VSS))
Cboth both VSS 1f
Rboth both VSS 1e15
Breset reset VSS V = max(sstep((v(both,VSS) - 0.3) / 0.4), level(v(hold,VSS) / v(VDD,VSS)))

* OUTPUTS
Bupout upd VSS V = v(VDD,VSS) * v(uplevel,VSS)
Bupbout upbd VSS V = v(VDD,VSS) * (1 - v(uplevel,VSS))
Bdnout dnd VSS V = v(VDD,VSS) * v(dnlevel,VSS)
Bdnbout dnbd VSS V = v(VDD,VSS) * (1 - v(dnlevel,VSS))
Rup upd up {rout}
Rupb upbd upb {rout}
Rdn dnd dn {rout}
Rdnb dnbd dnb {rout}
Rupc upd upc {rout}
Rdnc dnd dnc {rout}

.ends pfd_beh
