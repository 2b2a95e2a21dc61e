* Bias settling after enable and code steps
.include header.spice
.include cells.spice

.param ten=2n tup=100n tdown=200n tlow=300n tmid=400n tband=500n tend=600n edge=20p

* Drive supply, enable and VC
* Ramp the supply with EN low and start from zero, because the parked bias has nodes held only by
* leakage between off devices and no operating point at -40 C.
VDD vdd 0 PWL(0 0 200p {vdd})
VENS ens 0 PWL(0 0 {ten} 0 {ten+edge} {vdd})
REN ens en 100
CEN en 0 1f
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

* Measure I_D in a replica of the VBN diode
VREP rep 0 {vdd/2}
NREP1 rep vbn repm 0 nmos_lvt l=20n nfin=16
NREP2 repm vbn 0 0 nmos_lvt l=20n nfin=16

* Load VBN and VBP like the line's starve pairs and decoupling
VLN loadn 0 {vdd/2}
NLN1 loadn vbn lnm 0 nmos_lvt l=20n nfin=3072
NLN2 lnm vbn 0 0 nmos_lvt l=20n nfin=3072
VLP loadp 0 {vdd/2}
NLP1 loadp vbp lpm vdd pmos_lvt l=20n nfin=3072
NLP2 lpm vbp vdd vdd pmos_lvt l=20n nfin=3072
CBN vbn 0 {300f*cspread}
CBP vbp vdd {300f*cspread}

* Stand in for the pump's reference diode, a series pair
NCP1 icps icpd vdd vdd pmos_slvt l=20n nfin=24
NCP2 icpd icpd icps vdd pmos_slvt l=20n nfin=24
VICP icpd icp 0

.options method=trap
* Keep the step at or under 10 ps. A coarser step stops on timestep too small at the EN edge at ff.
.tran 5p {tend} 0 10p uic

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
