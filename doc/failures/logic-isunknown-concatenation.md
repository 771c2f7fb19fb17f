# Unknown-output check fired on known outputs

The modulator testbench checked `!$isunknown({p, pext})` and failed on every change of p, with p
and pext both printed as known values (p 1001, pext 0). Icarus 13 returns 1 from `$isunknown` on a
concatenation even when every bit is 0 or 1. The same call on a single vector is correct.

Fix: every testbench tests each output alone (`$isunknown(p) || $isunknown(pext)`).

Run: `vvp -n` of tb_mash111 with +cycles=100, and a three-line module that prints `$isunknown` of a
known 4-bit vector (0) and of the same vector joined to a known bit (1).
