# Charge pump: UP and DN apart with VC far from VMID

## What failed

The loop bench at ss, 1 GHz, +50 ps settled with a static phase error of 15.4 ps against the 10 ps limit. The line needed VC 138 mV above VMID to take up the wake error, and there the pump's UP current was 79.5 uA against a DN current of 106.2 uA. The other three ss runs settled within 3.8 to 7.8 ps.

## Cause

The architecture lets VC swing over VMID +- 150 mV, but the pump was sized for VC up to about 0.45 V. With 24-fin series pairs the UP source and its switch had too little headroom at ss above that, and the DN sink's own output conductance raised the DN current by 9 % over the same 150 mV. `python3 benches/pump_span.py --corner ss` (band 2, code 55, VC held at each offset from VMID with the bias following it) gave UP + DN of +17 % of the mean current at -150 mV and -33 % at +150 mV.

## Fix

Every mirror device of kielo_cp and both steering switches now have 48 fins (46 for the DN feed), so the UP source runs at half the current density. The wider diode raised I_cp by 13 %, and the pump legs NC1 to NC5 of kielo_bias were cut to 0.7 of their size, which also brings a back near its target. UP + DN at ss is then +8 % at -150 mV and -15 % at +150 mV (-8 % at +100 mV), and -10 % at +150 mV at tt. The charge against phase keeps no dead zone and a slope of 0.94 to 0.96 of I_cp at tt and ss (0.93 at ff) at 1 GHz, with the static error at zero within 1 ps.

The pump is still not matched over the whole span at ss. A replica-biased pump, whose DN current is set by an amplifier that holds a replica of the output branch at VC, would keep UP and DN within a few percent to the rails of the span; it is not built yet.

## Runs

`python3 benches/pump_span.py --corner ss` on the netlists before and after the change (build/pump_span/ss_b2_c55), the same with `--corner tt --band 1 --code 87`, `python3 benches/pfd_cp_sweep.py --corner C --reference 1GHz` at tt, ss and ff after the change, and the loop bench at ss from `signoff sim signoff/kielo.toml loop --corner ss` before the change.
