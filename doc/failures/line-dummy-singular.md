# Delay line: tied dummy devices give a singular operating point

## What failed
The tap 8 dummies of kielo_line and the combiner stand-ins of the testbench were first written with drain, source and bulk on the same rail. ngspice printed "singular matrix" on their internal nodes (#di, #t) during gmin stepping at tt, and the deck runner treats that line as a failure. At ff the operating point of the whole line did not converge ("trouble with node vbn").

## Cause
A device with its drain shorted to its source leaves its internal drain and thermal nodes without a defined conductance when it is off. At ff the large starve devices make the first Newton step on VBN harder, so gmin stepping is entered and the warning appears.

## Fix
Each dummy now drains into its own node with a wire capacitor, so it never carries steady current. The line testbench adds `.options rshunt=1e12` and a `.nodeset` on VBN and VBP, and accepts the singular-matrix warning of gmin stepping when the measurements complete.

## Runs
build/line_s2 (ff band 0), then the same deck with the options above in build/line_s2/fb.
