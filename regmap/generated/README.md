# Generated register block

`make regmap` writes every file here from `regmap/sieslice.rdl` with PeakRDL
(peakrdl regblock and c-header, versions pinned in requirements.txt), and the
register table into `doc/registers.md` (peakrdl markdown). Edit the SystemRDL
description, never these files.
