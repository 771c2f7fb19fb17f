# sikspreadclock

sikspreadclock is a fractional-N spread-spectrum clock generator for a system on chip in SKY130. It
multiplies a 100 MHz reference to 2.46-2.58 GHz with an optional 0.5 % down-spread at 31.5 kHz, from
one 1.8 V supply (+-5 %) over -40 to 125 C. The charge pump has differential inputs: complementary
NMOS and PMOS current sources are steered by complementary NMOS and PMOS differential pairs into one
output, and it is driven by a tri-state PFD built from differential gates. Every analog block is
designed at transistor level on the SKY130 PDK, and the logic is synthesisable SystemVerilog.

```
 REFIN ─► refbuf ─ clk_ref ─┬─► pfd ══ up, dn (differential) ══► cp ─► lpf ─ vtune ─► vco ◄═ coil
                            │    ▲                                                  │ outp, outn
                            │    └──────── clk_div ◄──── mmd (CML 2/3, 3 × TSPC 2/3) ◄┤
                            │  lockwin ◄─ upc, dnc          ▲ p[3:0], pext, mmd_rst   └─► outbuf ─► CLKOUT
                            ▼       │ inwin                 │
   register bus ◄──► sscg_ctrl (registers, sequencer, band search, lock detector,
                     reference-loss detector, MASH 1-1-1, spread) ─► en_bias, en_reg, bank[3:0], hold, preset
   bias ─► currents for cp, pfd, mmd, outbuf, ldo and vco, plus vref and vmid
   ldo (VDD to vreg) ─► vco centre tap
```

RESULTS_TABLE

## Getting started

The project needs ngspice 45 (with XSPICE d_cosim and Icarus's libvvp), xschem, Icarus Verilog,
Python 3 with the packages in requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool of this workplace. `signoff run` judges every row of the specification over the
corners. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands on the pending list, signoff/pending, which CI prints.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make lock` | builds the netlists and the logic, runs the whole transistor loop at the typical corner from a preset phase error to lock, and writes plots/lock_transient.png |
| `make ci` | the test command: builds everything, runs the pytest cases, runs `signoff run` on each configuration in signoff/ and prints the pending list |

Other targets: `make netlists`, `make rtl`, `make test` (pytest only), `make beh-loop` (the
behavioural loop).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics |
| spice/ | the coil model, the loop and top-level subcircuits, the kit buffers of the divider code |
| rtl/ | SystemVerilog of the logic |
| beh/ | behavioural oscillator, divider, PFD and pump (phase domain) |
| benches/ | ngspice benches, each run by signoff as a command bench |
| meas/ | measurement code used by the benches |
| model/ | loop equations |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, loop note, design review, failure notes |
| tests/ | pytest cases, test inputs in tests/cases/ |
