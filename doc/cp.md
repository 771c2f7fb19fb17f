# Charge pump

The pump has differential inputs. A PMOS source (MPs) feeds a PMOS pair (MPo, MPd) and an NMOS source
(MNs) feeds an NMOS pair (MNo, MNd). Each pair steers its current either to `out` or to a dummy node
`dum`, which a unity-gain follower holds at the output voltage. The sources never switch, so only
the tails of the pairs move during an edge.

The pfd drives the pairs with levels made for them. dn and dnb swing from 0 V to the NMOS rail (about
1.1 V), so the on side of the NMOS pair holds its tail `tn` near 0.3 V and works in saturation as a
cascode of MNs. up and upb swing from the PMOS rail (about 0.5 V) to VDD, which holds the PMOS tail
`tp` near VDD - 0.25 V. The off side of each pair has its gate at the far rail.

## Matching

Iup is mirrored from the same NMOS unit as Idn. ib (20 uA) enters the diode MNb (two units of
W 20, L 4), MNs (seven units) sinks 70 uA, and MNm (four units) sends 40 uA into the PMOS diode MPb
(four units of W 70, L 2), which MPs (seven units) mirrors to 70 uA. Every diode works at the drain voltage of the
device that mirrors it, because it is cascoded by small copies of the pump switches (MNb1/MNb2,
MNm1/MNm2, MPb1/MPb2) whose gates are the pump's own inputs. One device of each copy is always on at
the rail level, so the mirror drains follow the tails even while a rail droops during an edge.

The sources are long for matching (L 4 for NMOS, L 2 for PMOS). When Icp came down from 200 to
70 uA the mirror units kept their size and run at half their former current density. In strong
inversion the current mismatch of a pair of fixed length and current does not depend on its width,
and the lower overdrive gives MPs more drain headroom at 1.71 V and a 1.4 V output. The switches
and their copies were scaled with the current, so they keep the density of the pfd's rail replicas
(6.25 uA/um for NMOS, 5 uA/um for PMOS).

Over the output range the tails stay put while the switches are saturated. Near 0.4 V the NMOS switch
and near 1.4 V at 1.71 V the PMOS switch reach triode, and the currents start to move there.

## Preset and the dummy node

preset (CMOS, high active) turns both currents into `dum` through MNx and MPx, whose gates at VDD and
0 V overrule the rail-level gates of the pairs, and connects the vmid buffer to `out` through a
transmission gate. The buffer has a low-threshold input pair (20 uA) and a PMOS output stage that
sources up to about 400 uA, with a 3.2 pF Miller capacitor. It senses `out` itself, and both stages
are enabled only by preset. While preset is low, an NMOS ties the buffer output to `dum`,
so the off transmission gate sees almost no voltage and leaks little. A discharged filter draws about 100 uA through R1, so the buffer holds
`out` within a few millivolts of vmid while C1 charges (time constant R1 C1, 2.8 us). vmid is a
high-impedance bias output and sees only a gate.

The dummy follower has an NMOS and a PMOS input half whose outputs add on `dum`. The NMOS half works
above about 0.6 V and the PMOS half below about 1.0 V, so together they cover 0.4 to 1.4 V. Each half
has a 10 uA tail. Between pulses both currents reach `dum` and the follower absorbs only their
difference. During a long one-sided pulse `dum` drifts toward a rail, which does not change the
current in `out`.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| up, upb | in | PMOS rail (on) or VDD (off); up above upb sources current |
| dn, dnb | in | 0 V (off) or the NMOS rail (on); dn above dnb sinks current |
| ib | in | 20 uA sourced by the bias block into MNb |
| preset | in | CMOS, high turns the pump off and ties out to vmid |
| vmid | in | about 0.9 V from the bias block, 94 kOhm source |
| out | out | to the loop filter |

Icp is 3.5 times ib. It is set by the mult of MNs and MPs against MNb and MPb. The switch widths,
the switch copies and the reference branch scale with it.

## Results

Schematic. `benches/cpmatch.py` sweeps `out` from 0.3 to 1.5 V with the pump held up-on and then
down-on, at the static levels of a pfd held in reset, with the bias block supplying ib and vmid. Icp
is at vmid and mismatch is the worst of |Iup - Idn| / mean over 0.4 to 1.4 V. Leakage is the current
into the filter with both pairs off at vmid, positive when sourced. tt is `signoff sim
signoff/sikspreadclock.toml cpmatch --corner tt --samples 0 -j 1`. The other rows are the same bench
run outside signoff with corner headers built like signoff's (same model files, temperature and
supply, mismatch off).

| corner | Icp up / down (uA) | mismatch (%) | worst at (V) | leakage (nA) |
|---|---|---|---|---|
| tt | 70.47 / 70.51 | 0.34 | | 0.000 |
| slow | 58.29 / 58.29 | 0.77 | 1.4 | 0.021 |
| fast | 84.74 / 84.81 | 0.33 | 1.4 | 0.0003 |

Icp follows the bias block's current, which goes as 1/R of res_high_po. Below 1.3 V the mismatch
stays under 0.36 % at slow and 0.27 % at fast.

The same bench at two crossings of the ranges (headers built the same way, one run each):

| process, res and cap | temp (C) | VDD (V) | Icp up / down (uA) | mismatch (%) | worst at (V) | leakage (nA) |
|---|---|---|---|---|---|---|
| ss, low | 125 | 1.71 | 77.56 / 77.57 | 1.19 | 1.4 | 0.021 |
| ff, low | 125 | 1.71 | 76.45 / 76.33 | 1.03 | 0.4 | 0.021 |

At 200 uA these two crossings reached 2.17 % and 2.28 % at 1.4 V. At 70 uA the PMOS source has more
drain headroom and both stay under the 2 % stretch figure. The idle vmid buffer used to leak 147 nA
into the filter at ff and 125 C (see the failure notes).

Mismatch samples, run before the idle buffer was tied to `dum`: `signoff sim
signoff/sikspreadclock.toml cpmatch --corner tt --samples 2 -j 2` gave
0.87 % and 0.92 % over 0.4 to 1.4 V (Icp 64 and 69 uA, as the bias block's own mismatch moves ib),
with 0.61 % and 0.62 % at vmid. At 200 uA the same two samples gave 0.48 % and 0.87 %. The row's
30 samples have not been run, because each sample takes about 4 minutes of CPU in signoff.

Preset from a filter at 0 V, pfd held, pump inputs at the up-on levels (scratch transient of the
pump, pfd, bias and filter with the same headers): `out` is within 2.7 mV of vmid after 0.5 us at
tt, 3.6 mV at slow and 2.5 mV at fast, and within 1 mV after 3 us at tt.

Supply power in lock, from `benches/pfdcp.py` (the runs of the pfd note): 0.24 mW at tt, 0.19 mW
slow and 0.30 mW fast. The pump draws one Icp from VDD, because Iup reaches VSS through MNs in every
state, plus its dummy follower.
