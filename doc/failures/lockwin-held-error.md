# lockwin: a held phase error reads inside beyond 1.2 ns

The lock criterion counts 32 cycles inside 1.2 ns, and during acquisition the loop holds nearly the
same error for many cycles. The window bench applied each error once, alternating in sign, and gave
1.05 to 1.13 ns. The bench lockwin_held, which holds each error for 40 cycles with the PFD driven
through refbuf and two kit inverters, gave these largest held errors read inside 32 cycles in a row
(`signoff sim signoff/sikspreadclock.toml lockwin_held --corner C`, schematic window, extracted PFD):

| corner | divided edge early | divided edge late |
|---|---|---|
| tt | 1.25 ns | 0.80 ns (1.15 ns reads outside) |
| fast | 1.25 ns | 1.15 ns |
| slow | no value: inwin between the rails at a read in the -1.25 ns block, after -1.21 ns read inside 40 of 40 | |
| ff, 1.89 V, -40 C, passives high | 1.30 ns (every block up to -1.30 ns) | 1.21 ns |

## Cause

Two faults add up. Both were found in scratch decks (plain ngspice with sign-off's headers and the
cells of the clean-clone run of f654776).

- The replica charges from one fall of upc and dnc to the next, and those falls follow the later
  edge, so each change of the error changes the replica's charge time. The servo's share carries it
  into vc, and the ramp's slope moves about 2.5 % per mV of vc. With ±1.09 ns alternating at fast, vc
  sat at 0.8730 and 0.8763 V against 0.8784 V held, and the slope was 0.915 and 0.855 V/ns against
  0.81 V/ns. For the same upc-dnc width the ramp ended 0.11 V higher than with the error held. So
  alternating errors read a window about 0.1 ns narrower than held ones, and the bench measured the
  narrow case. With 50 ohm sources straight into the PFD, +1.21 ns held read inside 18 of 18 cycles
  at fast, while +1.13 ns alternating read outside.
- The PFD's delay from div to dnc grows with the div edge's transition time, because its clock pairs
  take div on one gate and its inverted copy on the other. With 80, 250 and 500 ps source edges it was
  787, 839 and 874 ps at tt (907 to 1020 ps at slow, 669 to 719 ps at fast), while ref to upc stayed
  at 786 ps. refbuf drives clk_ref with 52 to 82 ps rises, and the two inv_2 drive clk_div with 424
  to 554 ps rises, so dnc came 59, 92 and 125 ps later than upc at fast, tt and slow. The window's
  early side widens by that and its late side narrows. In the loop the divider's own output rises in
  208 ps at tt (lock bench of the same run), which leaves about half of it.

## Attempts

None of these is in the design. All ran in scratch decks with 50 ohm sources into the PFD.

1. Share switches MR5 and MR6 at 0.5 um instead of 2 um, to cut the servo's gain per cycle. The servo
   then took more than 260 cycles from its DC state (vc 0.755 V of about 0.87 V after 260 cycles at
   slow), against 60 cycles now and the 60 that the model bench's start-up allows.
2. The share and the reset timed from upc's rising edge, which follows the reference edge whatever
   the error's sign (a buffered copy of upc on the share and reset chain, a matching dummy on dnc,
   the share's replica-side switch on i2 and its vc-side switch on the copy). Held and alternating
   errors then read alike (vc within 1 mV, windows within one 40 ps step at every corner). But the
   share and the reset must end within the PFD's shortest upc pulse (0.71, 0.82 and 0.96 ns at fast,
   tt and slow), so the share is short, and the servo took more than 200 cycles from its DC state
   (vc 0.66 V of 0.86 V after 200 cycles at tt). A longer share started faster but pushed the reset
   past upc's fall (0.95 ns at tt, 1.37 ns at slow). The corners also swapped order, with slow the
   widest (about 1.13 ns) and fast below 1.05 ns, so slow's early side would pass 1.2 ns with the
   PFD's 125 ps.

3. The PFD's inputs each through two inverters, the clock pairs on the two inverter outputs and the
   first inverter's NMOS at W 6 against W 2 (schematic, layout and extraction; DRC and LVS passed).
   The div-to-dnc growth between 80 and 500 ps edges fell to -2, +13 and -17 ps at tt, slow and fast,
   and lockwin_held gave 1.15 ns at tt (met) and 1.21 ns at fast (late side), with no value at slow
   (inwin between the rails in the -1.15 ns block). But the model's agreement with the loop, a listed
   miss, went from 20.0, 38.2 and 16.0 % to 23.7, 43.1 and 18.6 % at tt, slow and fast (clean-clone
   CI run of d140e2f, stopped after the rows), more than a tenth worse, so the change was taken out.

## What is left

The repair needs both parts: a PFD whose div and ref paths do not depend on the input edge, and a
replica whose charge time does not follow the error, with a start from DC within about 60 cycles.
The PFD part must come with a model whose agreement does not get worse, since the model carries no
lock offset of the PFD and pump.
The row lockwin_held_inside stays on the pending list until then.

## Run

`signoff sim signoff/sikspreadclock.toml lockwin_held --corner tt` (and slow, fast), the same on
benches/crossings.toml, and scratch decks in /tmp/lw at tt, slow and fast.
