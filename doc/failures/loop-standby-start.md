# Loop bench: line gate opened at the start of standby

## What failed

The loop bench was changed to hold the controller in STATE_STANDBY with its enables on from reset, so that the bias and the VC preset start with the supply ramp. In the first standby-only deck at ss (600 MHz, band 4, code 21, and 1 GHz, band 2, code 116), LINE_SHUT fell for one REF period after the first fall of REF. The preset was off from 2.5 to 4.3 ns at 600 MHz and from 2.2 to 3.3 ns at 1 GHz, and VC stopped 77 and 92 mV below VMID while the ladder brought VMID up. VC reached its settled value about 1.7 ns later than without the gap.

## Cause

The standby retiming flops (xstby1, xstby2 in kielo_dll) clear to Q low, so STBY1B is high in reset and the first REF edge after reset passes it to AWAKE. AWAKE is therefore high for one REF period before the retimed STBY reaches it. The first attempt forced LINE_EN to follow RST_N, so the line gate flop was no longer cleared when that REF period came, and it sampled AWAKE high on the fall of REF. In the part the enables leave reset low, and LINE_EN comes on only after the controller has left STATE_OFF, so the pulse meets a cleared gate flop.

## Fix

benches/loop_top.sv forces BIAS_EN, PFD_EN, CP_EN and OUT_EN from reset and leaves LINE_EN to its flop, which sets it on the first CLK_DIV rise. That rise comes from the same REF edge that ends the AWAKE pulse, and the gate flop samples only on the next fall of REF, half a period later. In the second standby-only deck LINE_SHUT stayed above 0.64 V after 0.5 ns, LINE_OPEN stayed below 0.16 V, and neither UP nor DN pulsed. VC then settled with a time constant of 1.7 ns at ss (0.10 mV from its final value at 14 ns, the standby time in benches/kielo_bench.py).

## Runs

Standby-only copies of the loop deck (wake after 100 logic cycles, stopped at 30 ns and 24 ns) at ss: /work/runs/loopcpu_scope/ss600 and ss1g (first attempt), ss600b and ss1gb (fix).

The loop bench with the fix, `signoff sim signoff/kielo.toml loop --corner C --at fref=F --at wake_error_ps=E -j 1` at tt 600 MHz +50 ps, tt 1 GHz -50 ps, ss 600 MHz +50 ps and ss 1 GHz -50 ps (/work/runs/loopcpu_tt600p, loopcpu_tt1gm, loopcpu_ss600p, loopcpu_ss1gm): VC moved 0.030, 0.030, 0.038 and 0.079 mV over the four reference periods before wake, against 1.6 to 23 mV in the clean-clone CI runs of commit e654d38.
