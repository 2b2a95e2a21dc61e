* Bias settling after enable and code steps
.include header.spice
.include cells.spice

.param ten=2n tup=100n tdown=200n tlow=300n tmid=400n tband=500n tend=600n edge=20p

* Drive supply, enable and VC
VDD vdd 0 {vdd}
VENS ens 0 PWL(0 0 {ten} 0 {ten+edge} {vdd})
REN ens en 100
VVC vc 0 {vdd/2}

* Step the code through 0, 255, 0, 127 and 128, then the band from 0 to 4
VD0S d0s 0 PWL(0 0 {tup} 0 {tup+edge} {vdd} {tdown} {vdd} {tdown+edge} 0 {tlow} 0 {tlow+edge} {vdd} {tmid} {vdd} {tmid+edge} 0)
VD7S d7s 0 PWL(0 0 {tup} 0 {tup+edge} {vdd} {tdown} {vdd} {tdown+edge} 0 {tmid} 0 {tmid+edge} {vdd})
RD0 d0s d0 100
RD1 d0s d1 100
RD2 d0s d2 100
RD3 d0s d3 100
RD4 d0s d4 100
RD5 d0s d5 100
RD6 d0s d6 100
RD7 d7s d7 100
VBAND band 0 PWL(0 0 {tband} 0 {tband+edge} {vdd})

X1 vc d0 d1 d2 d3 d4 d5 d6 d7 band band band band en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias

* Measure I_B in a starve replica
VREP rep 0 {vdd/2}
NREP rep vbn 0 0 nmos_lvt l=20n nfin=8

* Load VBN and VBP like 8 cells of m = 10
VLN loadn 0 {vdd/2}
NLN loadn vbn 0 0 nmos_lvt l=20n nfin=640
VLP loadp 0 {vdd/2}
NLP loadp vbp vdd vdd pmos_lvt l=20n nfin=640

* Stand in for the pump's reference diode, a series pair
NCP1 icps icpd vdd vdd pmos_slvt l=20n nfin=24
NCP2 icpd icpd icps vdd pmos_slvt l=20n nfin=24
VICP icpd icp 0

.options method=trap
* Keep the step at or under 10 ps. A coarser step stops on timestep too small at the EN edge at ff.
.tran 5p {tend} 0 10p

* Sample the current before each step
.meas tran ib_on find i(vrep) at={tup-1n}
.meas tran ib_255 find i(vrep) at={tdown-1n}
.meas tran ib_0 find i(vrep) at={tlow-1n}
.meas tran ib_127 find i(vrep) at={tmid-1n}
.meas tran ib_128 find i(vrep) at={tband-1n}
.meas tran icp_b0 find i(vicp) at={tband-1n}
.meas tran icp_b4 find i(vicp) at={tend-1n}

.control
run
wrdata tb_bias_wave.txt i(vrep) v(vbn) i(vicp)
.endc
.end
