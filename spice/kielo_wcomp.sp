* Window comparator
.subckt kielo_wcomp VC VHI VLO ABOVE BELOW EN VDD VSS

* Bias from an inverter at its trip point
* The tails share the switched source of the bias diode, so EN low stops every current even though NB floats high.
NB1 NB NB VDD VDD pmos_rvt l=20n nfin=1 $ trip-point bias, one fin keeps it near 2 uA
NB2 NB NB SRC VSS nmos_rvt l=20n nfin=2 $ bias diode, 1:1 with each tail
NB3 SRC EN VSS VSS nmos_lvt l=20n nfin=8 $ shared power-down switch, wide for a small drop

* Compare VC with VHI
NA1 AOUT VC ATAIL VSS nmos_slvt l=20n nfin=6 $ input pair, weak inversion so the 6:7 fin step sets the hysteresis
NA2 ADIO VHI ATAIL VSS nmos_slvt l=20n nfin=6 $ input pair, matched to NA1
NA3 AOUT VC AHYS VSS nmos_slvt l=20n nfin=1 $ seventh fin on the VC side while ABOVE is high
NA4 AHYS ABOVE ATAIL VSS nmos_slvt l=20n nfin=2 $ hysteresis switch on the source side, slvt to stay on with the input at 0.45 V
NA5 ADIO ADIO VDD VDD pmos_lvt l=20n nfin=2 $ load diode, lvt for pair headroom at 0.45 V input
NA6 AOUT ADIO VDD VDD pmos_lvt l=20n nfin=2 $ load mirror
NA7 ATAIL NB SRC VSS nmos_rvt l=20n nfin=2 $ tail, 1:1 with NB2
NA8 AOUT EN VDD VDD pmos_lvt l=20n nfin=1 $ park high, so ABOVE is low while disabled
NA9 ABOVE AOUT VDD VDD pmos_slvt l=20n nfin=2 $ output inverter, trip raised to the load diode level
NA10 ABOVE AOUT VSS VSS nmos_rvt l=20n nfin=1 $ output inverter, trip raised to the load diode level

* Compare VLO with VC
NL1 LOUT VLO LTAIL VSS nmos_slvt l=20n nfin=6 $ input pair, weak inversion so the 6:7 fin step sets the hysteresis
NL2 LDIO VC LTAIL VSS nmos_slvt l=20n nfin=6 $ input pair, matched to NL1
NL3 LOUT VLO LHYS VSS nmos_slvt l=20n nfin=1 $ seventh fin on the VLO side while BELOW is high
NL4 LHYS BELOW LTAIL VSS nmos_slvt l=20n nfin=2 $ hysteresis switch on the source side, slvt to stay on with the input at 0.45 V
NL5 LDIO LDIO VDD VDD pmos_lvt l=20n nfin=2 $ load diode, lvt for pair headroom at 0.45 V input
NL6 LOUT LDIO VDD VDD pmos_lvt l=20n nfin=2 $ load mirror
NL7 LTAIL NB SRC VSS nmos_rvt l=20n nfin=2 $ tail, 1:1 with NB2
NL8 LOUT EN VDD VDD pmos_lvt l=20n nfin=1 $ park high, so BELOW is low while disabled
NL9 BELOW LOUT VDD VDD pmos_slvt l=20n nfin=2 $ output inverter, trip raised to the load diode level
NL10 BELOW LOUT VSS VSS nmos_rvt l=20n nfin=1 $ output inverter, trip raised to the load diode level

* Load every net with wire
Cw_NB NB VSS {cwire*cspread}
Cw_SRC SRC VSS {cwire*cspread}
Cw_ATAIL ATAIL VSS {cwire*cspread}
Cw_AOUT AOUT VSS {cwire*cspread}
Cw_ADIO ADIO VSS {cwire*cspread}
Cw_AHYS AHYS VSS {cwire*cspread}
Cw_ABOVE ABOVE VSS {cwire*cspread}
Cw_LTAIL LTAIL VSS {cwire*cspread}
Cw_LOUT LOUT VSS {cwire*cspread}
Cw_LDIO LDIO VSS {cwire*cspread}
Cw_LHYS LHYS VSS {cwire*cspread}
Cw_BELOW BELOW VSS {cwire*cspread}
.ends kielo_wcomp
