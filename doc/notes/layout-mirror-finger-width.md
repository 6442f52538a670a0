# core layout: vbp mirror in 2 µm fingers raised the static error

## Failure

With XMP0 and XMP4 drawn ABBA in units of two 2/4 µm fingers, so that both ends were on vdda and
could take dummies, core_static went from 0.595 to 0.605 %FS at tt and from 0.769 to 0.796 %FS at
ss_cold. The runs were `signoff run signoff/core.toml -j 2 --out build/signoff/lay` on the working
tree after commit 269d7d0 and the same command on a copy of commit 269d7d0.

## Cause

XMP0 is the diode of the vbp mirror, and the branch sources XMP2 and XMP3 copy it with 4 µm
fingers. A narrower finger shifts its threshold (the narrow-width effect), so the branch
currents no longer followed the schematic's ratio. With 4 µm fingers again and nothing else
changed, `signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot -j 2 --out
build/signoff/lay_try` gave 0.599 %FS at tt and 0.784 %FS at ss_cold.

## Fix

XMP0 and XMP4 keep two 4/4 µm fingers each, alternated ABBA on one diffusion with shared vdda
strips. Both ends of that diffusion are then on vbp, so the two dummies stand on diffusions of
their own, 0.6 µm from the array in the same ring, with every terminal on vdda.
