# Loop gain: rvt pump legs on a dense diode make a follow the DAC code

## What failed
The first temperature-compensated pump mirror kept the 18-fin lvt diode (NC0) and made the legs rvt with 7.5 times the fins. At tt, a rose from 0.206 at code 0 to 0.258 at code 255 in band 3, against 0.209 to 0.215 with the lvt legs. Across the corners the points spread from 0.138 to 0.259, 1.9 to 1.

## Cause
At 1.1 to 1.8 uA a fin the lvt diode is in moderate inversion while the rvt legs at the same gate voltage are in weak inversion. The ratio of their currents then rises with the current itself, by 22 % over the DAC range (19.5 to 32.5 uA at tt).

## Fix
NC0 has 36 fins, about 0.7 uA a fin, which cuts the rise of the ratio to about 13 % and steepens its temperature slope a little, which the ss corner needs. The legs have 2.5 times the fins of the first version. The slope of a from code 0 to 255 in band 3 at tt is now about 16 %.

## Runs
`python3 benches/loop_gain_sweep.py --corner tt --predict build/gain/sweep_tt/sweep.json` on the trial netlists (build/gain/pred_tt with 18 fins, build/gain/predB_tt with 36 fins). A DC probe of the two flavours at 19.5, 26 and 32.5 uA at five corners gave the ratio slopes (build/explore/flavn_*).
