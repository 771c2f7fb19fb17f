# Model bench stops on the drawn PFD's delay

With the drawn PFD and pump extracted into the models configuration, the model and agree benches
stopped at tt and slow in their PFD characterisation with "an effect edge comes 1.02 ns after its
cause, past 1 ns" (1.23 ns at slow), in `make ci` on a clean clone of commit e454ddc. fast passed.
The characterisation pairs each reference edge with the next crossing of the pump's up switch and
refused any pair more than 1 ns apart. That bound was chosen for the schematic PFD, whose delay is
well under it. The wiring of the drawn PFD (PFD note, layout section) makes its gates slower, and the
delay from the reference edge to the up switch now passes 1 ns.

Fix: the pairing bound is a quarter of the reference period (2.5 ns). It only has to keep each
pair apart from the next reference edge, 10 ns later, and the measured delay is carried into the
model's PFD as before.
