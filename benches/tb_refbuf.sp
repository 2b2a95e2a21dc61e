* Reference buffer testbench
.include header.spice
.include cells.spice
.include levels.spice
.options method=trap

* set the reference and the line's band and DAC code
* Band 0 at code 73 runs the line at 1009 ps at tt with VC at VMID, where the loop would lock it
* to the 1 GHz period. benches/refbuf_run.py rewrites this line with the band and code that put
* the line within 2 % of the period at the condition it runs.
.param fck=1g band=0 code=73
.param tper={1/fck}

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}
VSS VSS 0 0

* bias the refbuf and the line from the loop bias, VC held at VMID
VBIASEN BIAS_EN 0 {vdd}
VBAND1 BAND1 0 {band >= 1 ? vdd : 0}
VBAND2 BAND2 0 {band >= 2 ? vdd : 0}
VBAND3 BAND3 0 {band >= 3 ? vdd : 0}
VBAND4 BAND4 0 {band >= 4 ? vdd : 0}
VD0 D0 0 {vdd * (code - 2 * floor(code / 2))}
VD1 D1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VD2 D2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VD3 D3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VD4 D4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VD5 D5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
VD6 D6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
VD7 D7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
EVC VC 0 VMID 0 1
xbias VC D0 D1 D2 D3 D4 D5 D6 D7 BAND1 BAND2 BAND3 BAND4 BIAS_EN VBN VBP ICP VMID VHI VLO VDD VSS kielo_bias
xcp UP UPB DN DNB ICP VSS VSS VMID VC VDD VSS kielo_cp

* drive REF like a pad, rising at 0.5 T plus whole periods
VREF REFS 0 PULSE(0 {vdd} {tper/2 - 10p} 20p 20p {tper/2 - 20p} {tper})
RREF REFS REF 100

* release the reset at 0.2 T, open the gate for the REF rises from 2.5 T to 9.5 T
* The request is retimed on the falling edge of REF, as kielo_dll does, so the gate opens and
* shuts while REF is low.
VRST RST_N 0 PWL(0 0 {0.2*tper} 0 {0.2*tper + 30p} {vdd})
VREQ REQS 0 PWL(0 0 {1.7*tper} 0 {1.7*tper + 30p} {vdd} {9.7*tper} {vdd} {9.7*tper + 30p} 0)
RREQ REQS REQ 100
xgate REQ REFOB RST_N EN ENB VDD VSS kielo_rtflop

xbuf REF EN TAP0P TAP0N REFO REFOB VBN VBP VDDR VSS kielo_refbuf

* load REFO and REFOB as kielo_dll does
xdiv REFO RST_N CLK_DIV VDD VSS kielo_div4
xstby1 VSS REFO RST_N STBY1 STBY1B VDD VSS kielo_rtflop
xstby2 STBY1B REFO RST_N AWAKE AWAKEB VDD VSS kielo_rtflop

* load the taps with the line, the combiner, the spine buffer and the PFD
* The PFD is held reset, so it only loads BUF0N and BUF8N. The PFD enable flop is clocked by
* TAP0P, as in kielo_dll.
xline TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS kielo_line
xcomb TAP0P TAP1P TAP2P TAP3P TAP4P TAP5P TAP6P TAP7P TAP8P
+ TAP0N TAP1N TAP2N TAP3N TAP4N TAP5N TAP6N TAP7N TAP8N CKI BUF0N BUF8N VDD VSS kielo_combiner
xobuf CKI BIAS_EN CKOUT VDD VSS kielo_obuf
CSPINE CKOUT VSS {50f*cspread}
xpfd BUF0N BUF8N VSS UP UPB DN DNB VDD VSS kielo_pfd
xpfden VDD TAP0P REQ PFD_ON PFD_ONB VDD VSS kielo_rtflop

.tran 1p {12*tper} 0 2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
echo "running the gated reference"
run
wrdata refbuf.txt v(ref) v(en) v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap8n) v(buf0n) v(vbn) v(vbp) i(vddr)
quit
.endc
.end
