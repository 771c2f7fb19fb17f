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

Iup is mirrored from the same NMOS unit as Idn. ib (20 uA) enters the diode MNb, and MNm sends 100 uA
into the PMOS diode MPb, which MPs mirrors to 200 uA. Every diode works at the drain voltage of the
device that mirrors it, because it is cascoded by small copies of the pump switches (MNb1/MNb2,
MNm1/MNm2, MPb1/MPb2) whose gates are the pump's own inputs. One device of each copy is always on at
the rail level, so the mirror drains follow the tails even while a rail droops during an edge.

The sources are long for matching (L 4 for NMOS, L 2 for PMOS). MPs is 700 um wide, because at
1.71 V and a 1.4 V output it has about 0.2 V of drain headroom. The PMOS reference branch runs at
half of Icp. With 40 uA there, 20 mismatch samples at tt reached 1.78 % (0.54 % standard deviation
of the mismatch at vmid); with 100 uA the standard deviation fell to 0.39 %.

Over the output range the tails stay put while the switches are saturated. Near 0.4 V the NMOS switch
and near 1.4 V at 1.71 V the PMOS switch reach triode, and the currents start to move there.

## Preset and the dummy node

preset (CMOS, high active) turns both currents into `dum` through MNx and MPx, whose gates at VDD and
0 V overrule the rail-level gates of the pairs, and connects the vmid buffer to `out` through a
transmission gate. The buffer has a low-threshold input pair (20 uA) and a PMOS output stage that
sources up to about 400 uA, with a 3.2 pF Miller capacitor. It senses `out` itself, and both stages
are enabled only by preset. A discharged filter draws about 100 uA through R1, so the buffer holds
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

Icp is ten times ib. It is set by the mult of MNs and MPs (10 units each). The switch widths, the
switch copies and the reference branch scale with it.

## Results

Schematic. `benches/cpmatch.py` sweeps `out` from 0.3 to 1.5 V with the pump held up-on and then
down-on, at the static levels of a pfd held in reset, with the bias block supplying ib and vmid. The
rows below come from runs of the bench outside signoff with corner headers built like signoff's
(same model files, temperature and supply) and mismatch off. Icp is at vmid and mismatch is the
worst of |Iup - Idn| / mean over 0.4 to 1.4 V. Leakage is the current into the filter with both pairs
off at vmid, positive when sourced.

| corner | Icp up / down (uA) | mismatch (%) | leakage (nA) |
|---|---|---|---|
| tt | 201.1 / 201.3 | 0.47 | 0.062 |
| slow | 166.7 / 166.8 | 1.23 | 3.6 |
| fast | 241.8 / 242.0 | 0.47 | 0.0012 |

Icp follows the bias block's current, which goes as 1/R of res_high_po. In the slow corner the worst
point is 1.4 V, where the PMOS source runs out of headroom.

The same bench at the crossings of the ranges (headers built the same way, one run each):

| process, res and cap | temp (C) | VDD (V) | Icp up / down (uA) | mismatch (%) | worst at (V) | leakage (nA) |
|---|---|---|---|---|---|---|
| ss, high | -40 | 1.71 | 185.1 / 185.4 | 0.66 | | 0.0004 |
| ff, low | 125 | 1.71 | 218.4 / 218.5 | 2.28 | 1.4 | 147 |
| ss, low | 125 | 1.71 | 222.1 / 222.4 | 2.17 | 1.4 | 3.6 |
| ff, high | -40 | 1.89 | 183.1 / 183.3 | 0.36 | | 0.0012 |

At 1.71 V with the resistors low, Icp rises to about 220 uA and the PMOS source loses more of its
0.2 V of headroom at a 1.4 V output: both such crossings miss the 2 % stretch figure at 1.4 V, while
the mismatch below 1.3 V stays under 0.9 %. The leakage of 147 nA at ff and 125 C is subthreshold
conduction of the off switches; over a 10 ns period it is 1.5 fC, against about 110 fC in each locked
pulse.

Mismatch samples at tt (the bench run outside signoff with mismatch on, seeds 1 to 20): the worst
mismatch over 0.4 to 1.4 V ranged from 0.38 % to 1.31 % with a mean of 0.68 %, and the mismatch at
vmid had a standard deviation of 0.39 %. `signoff sim signoff/sikspreadclock.toml cpmatch --corner
tt --samples 2 -j 2` gave 0.48 % and 0.87 % for its two samples (Icp 184 and 196 uA, as the bias
block's own mismatch moves ib).

Preset from a filter at 0 V, pfd held, pump inputs at the up-on levels (scratch transient, same
headers): `out` is within 3 mV of vmid after 0.5 us at tt, 4 mV at slow and 3 mV at fast, and within
1 mV after 5 us at tt.

Supply power in lock, from `benches/pfdcp.py` (same headers): 0.58 mW at tt, 0.45 mW slow and 0.73 mW
fast. The pump draws one Icp from VDD, because Iup reaches VSS through MNs in every state.
