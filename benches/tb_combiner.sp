* Combiner and spine buffer testbench
.include header.spice
.include cells.spice

.param tper=1n tramp=350p tstart=200p
.param tenable={tstart+tper+3*tper/16}
.param tstop={tstart+4.25*tper}
.options method=trap

* split the supplies for power
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* drive eight-phase taps, tap k rising at k*tper/8
* Each tap node carries a line tap's load, so the first stage's Miller kick moves it by only a few
* millivolts, as on the line. The 0 V sources carry the combiner's own rail current.
.subckt tapsource P N
.param k=0
Vp sp 0 PULSE(0 {vdd} {tstart+k*tper/8-tramp/2} {tramp} {tramp} {tper/2-tramp} {tper})
Vn sn 0 PULSE({vdd} 0 {tstart+k*tper/8-tramp/2} {tramp} {tramp} {tper/2-tramp} {tper})
Rp sp rp {100*rspread}
Rn sn rn {100*rspread}
Cp rp 0 {300f*cspread}
Cn rn 0 {300f*cspread}
Vmp rp P 0
Vmn rn N 0
.ends tapsource

Xt0 tap0p tap0n tapsource k=0
Xt1 tap1p tap1n tapsource k=1
Xt2 tap2p tap2n tapsource k=2
Xt3 tap3p tap3n tapsource k=3
Xt4 tap4p tap4n tapsource k=4
Xt5 tap5p tap5n tapsource k=5
Xt6 tap6p tap6n tapsource k=6
Xt7 tap7p tap7n tapsource k=7
Xt8 tap8p tap8n tapsource k=8

* copy tap 4 without the combiner, to show the first stage's kick on the tap
Xref4 ref4p ref4n tapsource k=4

* enable after one whole period, while CKI is low
Ven sen 0 PWL(0 0 {tenable} 0 {tenable+20p} {vdd})
Ren sen en 100

* load the buffer with the spine
Xcomb tap0p tap1p tap2p tap3p tap4p tap5p tap6p tap7p tap8p
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki buf0n buf8n vddc 0 kielo_combiner
Xbuf cki en y vddb 0 kielo_obuf
Cspine y 0 {50f*cspread}

* load BUF0N and BUF8N with the PFD's input inverters
Npfd0n pfd0 buf0n 0 0 nmos_rvt l=20n nfin=4
Npfd0p pfd0 buf0n vddc vddc pmos_rvt l=20n nfin=4
Cpfd0 pfd0 0 {0.6f*cspread}
Npfd8n pfd8 buf8n 0 0 nmos_rvt l=20n nfin=4
Npfd8p pfd8 buf8n vddc vddc pmos_rvt l=20n nfin=4
Cpfd8 pfd8 0 {0.6f*cspread}

* start from the levels before the first edge
* The stack nodes of the off first-stage pairs are held only by leakage, and at -40 C gmin and
* source stepping found no operating point, so the run starts from these levels instead.
.ic v(tap0p)=0 v(tap1p)=0 v(tap2p)=0 v(tap3p)=0 v(tap4p)=0 v(tap5p)=0 v(tap6p)=0 v(tap7p)=0 v(tap8p)=0
+ v(tap0n)={vdd} v(tap1n)={vdd} v(tap2n)={vdd} v(tap3n)={vdd} v(tap4n)={vdd} v(tap5n)={vdd}
+ v(tap6n)={vdd} v(tap7n)={vdd} v(tap8n)={vdd} v(ref4p)=0 v(ref4n)={vdd}
+ v(xcomb.pair01)={vdd} v(xcomb.pair23)={vdd} v(cki)=0 v(buf0n)={vdd} v(buf8n)={vdd} v(pfd0)=0 v(pfd8)=0
+ v(xcomb.bx0p)={vdd} v(xcomb.ns0p)=0 v(xcomb.ps0p)={vdd} v(xcomb.buf0p)=0 v(xcomb.pi0p)={vdd}
+ v(xcomb.bx0n)=0 v(xcomb.ns0n)=0 v(xcomb.ps0n)={vdd}
+ v(xcomb.bx1p)={vdd} v(xcomb.ns1p)=0 v(xcomb.ps1p)={vdd} v(xcomb.buf1p)=0 v(xcomb.pi1p)={vdd}
+ v(xcomb.bx1n)=0 v(xcomb.ns1n)=0 v(xcomb.ps1n)={vdd} v(xcomb.buf1n)={vdd} v(xcomb.pi1n)=0
+ v(xcomb.bx2p)={vdd} v(xcomb.ns2p)=0 v(xcomb.ps2p)={vdd} v(xcomb.buf2p)=0 v(xcomb.pi2p)={vdd}
+ v(xcomb.bx2n)=0 v(xcomb.ns2n)=0 v(xcomb.ps2n)={vdd} v(xcomb.buf2n)={vdd} v(xcomb.pi2n)=0
+ v(xcomb.bx3p)={vdd} v(xcomb.ns3p)=0 v(xcomb.ps3p)={vdd} v(xcomb.buf3p)=0 v(xcomb.pi3p)={vdd}
+ v(xcomb.bx3n)=0 v(xcomb.ns3n)=0 v(xcomb.ps3n)={vdd} v(xcomb.buf3n)={vdd} v(xcomb.pi3n)=0
+ v(xcomb.bx4p)={vdd} v(xcomb.ns4p)=0 v(xcomb.ps4p)={vdd} v(xcomb.buf4p)=0 v(xcomb.pi4p)={vdd}
+ v(xcomb.bx4n)=0 v(xcomb.ns4n)=0 v(xcomb.ps4n)={vdd} v(xcomb.buf4n)={vdd} v(xcomb.pi4n)=0
+ v(xcomb.bx5p)={vdd} v(xcomb.ns5p)=0 v(xcomb.ps5p)={vdd} v(xcomb.buf5p)=0 v(xcomb.pi5p)={vdd}
+ v(xcomb.bx5n)=0 v(xcomb.ns5n)=0 v(xcomb.ps5n)={vdd} v(xcomb.buf5n)={vdd} v(xcomb.pi5n)=0
+ v(xcomb.bx6p)={vdd} v(xcomb.ns6p)=0 v(xcomb.ps6p)={vdd} v(xcomb.buf6p)=0 v(xcomb.pi6p)={vdd}
+ v(xcomb.bx6n)=0 v(xcomb.ns6n)=0 v(xcomb.ps6n)={vdd} v(xcomb.buf6n)={vdd} v(xcomb.pi6n)=0
+ v(xcomb.bx7p)={vdd} v(xcomb.ns7p)=0 v(xcomb.ps7p)={vdd} v(xcomb.buf7p)=0 v(xcomb.pi7p)={vdd}
+ v(xcomb.bx7n)=0 v(xcomb.ns7n)=0 v(xcomb.ps7n)={vdd} v(xcomb.buf7n)={vdd} v(xcomb.pi7n)=0
+ v(xcomb.bx8p)={vdd} v(xcomb.ns8p)=0 v(xcomb.ps8p)={vdd} v(xcomb.buf8p)=0 v(xcomb.pi8p)={vdd}
+ v(xcomb.bx8n)=0 v(xcomb.ns8n)=0 v(xcomb.ps8n)={vdd}
+ v(xcomb.pulse0)=0 v(xcomb.pulse1)=0 v(xcomb.pulse2)=0 v(xcomb.pulse3)=0 v(xcomb.dummy0)=0 v(xcomb.dummy1)=0 v(xcomb.dummy2)=0 v(xcomb.dummy3)=0
+ v(xcomb.stack0)={vdd} v(xcomb.stack1)={vdd} v(xcomb.stack2)={vdd} v(xcomb.stack3)={vdd} v(xcomb.dstack0)={vdd} v(xcomb.dstack1)={vdd} v(xcomb.dstack2)={vdd} v(xcomb.dstack3)={vdd}
+ v(xcomb.dummyt8)=0 v(xcomb.dstackt8)={vdd} v(xcomb.merget8)={vdd} v(xcomb.dummyt0)={vdd} v(xcomb.pstack01a)={vdd} v(xcomb.pstack01b)={vdd} v(xcomb.pstack23a)={vdd} v(xcomb.pstack23b)={vdd} v(xcomb.nstacka)=0 v(xcomb.nstackb)=0
+ v(en)=0 v(xbuf.ab)={vdd} v(xbuf.b1)=0 v(xbuf.b2)={vdd} v(y)=0

.tran 0.5p {tstop} 0 0.5p uic

* measure parking and supply current over the last two periods
.meas tran ypark MAX v(y) FROM=0 TO={tenable}
.meas tran icomb AVG i(vddc) FROM={tstart+2*tper} TO={tstart+4*tper}
.meas tran ibuf AVG i(vddb) FROM={tstart+2*tper} TO={tstart+4*tper}

* measure the charge each tap rail draws over its rising tap edge
.meas tran qp0 INTEG i(v.xt0.vmp) FROM={tstart+3*tper+0*tper/8-50p} TO={tstart+3*tper+0*tper/8+75p}
.meas tran qp1 INTEG i(v.xt1.vmp) FROM={tstart+3*tper+1*tper/8-50p} TO={tstart+3*tper+1*tper/8+75p}
.meas tran qp2 INTEG i(v.xt2.vmp) FROM={tstart+3*tper+2*tper/8-50p} TO={tstart+3*tper+2*tper/8+75p}
.meas tran qp3 INTEG i(v.xt3.vmp) FROM={tstart+3*tper+3*tper/8-50p} TO={tstart+3*tper+3*tper/8+75p}
.meas tran qp4 INTEG i(v.xt4.vmp) FROM={tstart+3*tper+4*tper/8-50p} TO={tstart+3*tper+4*tper/8+75p}
.meas tran qp5 INTEG i(v.xt5.vmp) FROM={tstart+3*tper+5*tper/8-50p} TO={tstart+3*tper+5*tper/8+75p}
.meas tran qp6 INTEG i(v.xt6.vmp) FROM={tstart+3*tper+6*tper/8-50p} TO={tstart+3*tper+6*tper/8+75p}
.meas tran qp7 INTEG i(v.xt7.vmp) FROM={tstart+3*tper+7*tper/8-50p} TO={tstart+3*tper+7*tper/8+75p}
.meas tran qp8 INTEG i(v.xt8.vmp) FROM={tstart+3*tper+8*tper/8-50p} TO={tstart+3*tper+8*tper/8+75p}
.meas tran qn0 INTEG i(v.xt0.vmn) FROM={tstart+3*tper+0*tper/8-50p} TO={tstart+3*tper+0*tper/8+75p}
.meas tran qn1 INTEG i(v.xt1.vmn) FROM={tstart+3*tper+1*tper/8-50p} TO={tstart+3*tper+1*tper/8+75p}
.meas tran qn2 INTEG i(v.xt2.vmn) FROM={tstart+3*tper+2*tper/8-50p} TO={tstart+3*tper+2*tper/8+75p}
.meas tran qn3 INTEG i(v.xt3.vmn) FROM={tstart+3*tper+3*tper/8-50p} TO={tstart+3*tper+3*tper/8+75p}
.meas tran qn4 INTEG i(v.xt4.vmn) FROM={tstart+3*tper+4*tper/8-50p} TO={tstart+3*tper+4*tper/8+75p}
.meas tran qn5 INTEG i(v.xt5.vmn) FROM={tstart+3*tper+5*tper/8-50p} TO={tstart+3*tper+5*tper/8+75p}
.meas tran qn6 INTEG i(v.xt6.vmn) FROM={tstart+3*tper+6*tper/8-50p} TO={tstart+3*tper+6*tper/8+75p}
.meas tran qn7 INTEG i(v.xt7.vmn) FROM={tstart+3*tper+7*tper/8-50p} TO={tstart+3*tper+7*tper/8+75p}
.meas tran qn8 INTEG i(v.xt8.vmn) FROM={tstart+3*tper+8*tper/8-50p} TO={tstart+3*tper+8*tper/8+75p}

* write Y and CKI
* Quit after wrdata, because batch mode would otherwise run the transient a second time.
.control
set wr_singlescale
set wr_vecnames
run
wrdata edges.txt v(y) v(cki) v(tap0n) v(buf0n) v(tap1p) v(xcomb.buf1p) v(tap8n) v(buf8n) v(tap4n) v(xcomb.buf4n) v(tap4p) v(ref4p) v(ref4n)
quit
.endc
.end
