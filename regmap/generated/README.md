# Generated register block

`make regmap` writes every file here from `regmap/sieslice.rdl` with PeakRDL
(peakrdl regblock, c-header and markdown, versions pinned in requirements.txt).
Edit the SystemRDL description, never these files.
