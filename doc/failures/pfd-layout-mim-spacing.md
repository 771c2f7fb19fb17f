# Met3 risers too close to the MIM capacitors

The first DRC of the layout (`signoff run signoff/pfdcp.toml --only drc,lvs,pex -v`) failed on the
capacitor field: capm.11 (MiM cap spacing to unrelated metal3 under 1.34 um) and met3.3d in Magic,
capm.2b_a (1.2 um from the bottom plate's met3) and m3.3cd in the kit's KLayout deck, at the three
risers of vlp, vsh and vhn. Each riser ended on a via3 0.35 um below the field, because its met4 then
ran straight up into the top plate.

Fix: the risers end 1.55 um below the field, and met4 covers the last part to the top plate. The VSS
riser joins the bottom plates' met3 and is not unrelated. The next run reported no violation.
