# Model cases at slow miss lock once the model carries the PFD's lock offset

After the model's PFD and pump took their own delays and the pump's switching charge from the block
runs (agree-pfd-pump-offset.md), the model bench at slow failed 4 assertions in two cases
(`signoff sim signoff/sikspreadclock.toml model --corner slow -j 1`, drawn PFD and pump extracted
with the fingers merged). tt and fast ran all 16 cases without a failure.

| case | check | result |
|---|---|---|
| acquisition | lock_within_25us | lock 25.39 us after the write of N, fail high |
| acquisition | lock_holds | fail high |
| override | lock_after_override | lock 24.17 us after the write, fail high |
| override | lock_holds | fail high |

Both cases lock band 2 under the band override with vtune at 0.90 to 1.09 V. The acquisition took
11.26 us from closure to lock, where the same case on the same parameter file with
cp_switch_charge_c set to 0 took 6.99 us and passed, as did override (`python3
benches/modelrun.py cases --params FILE --case NAME` on a scratch copy of that run's model.params).

## Cause

The model now locks where the PFD and pump runs lock, +339 ps at slow at vmid with the taps'
current, against about +40 ps before. The lock window of that run is 1.02 ns at slow, and the
modulator's walk alone reaches about 0.8 ns there, so the offset and the walk together read outside
the window in some cycles, and the 32 samples inside in a row that lock needs come late. The
acquisition then took longer than the logic's lock time-out of 10 us from closure, which raises
fail. The transistor loop has the same small margin: the loop bench's largest phase error over ten
locked cycles at slow is 1.117 ns (row hold10, `make ci` on c77d7c7), against an extracted window
of 1.05 to 1.13 ns over the corners.

## Fix

Not fixed here. The model is right to carry the offset, and the offset belongs to the drawn PFD and
pump, whose gates and dn driver are to be sized for the drawn wiring (PFD note, layout section). The
model with the offset is therefore kept off the main line (commit 30d9e9a), and model_cases, met
today with the model that carries no offset, is judged on that model until the offset or the window
changes.
