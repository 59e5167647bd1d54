* bias: gate voltage for the dco header, pulled to vdd when disabled
.subckt bias vdd vss enable bypass vstarve

* reference branch
Ndio dio dio vdd vdd pmos_rvt l=40n nfin=4 m=24 $ long for flicker, gm charges the filter within the bypass
Nen dio enable ref vss nmos_rvt l=40n nfin=4 m=24 $ enable switch, small drop at 390 uA
Rref ref vss {500*rfac} $ about 390 uA, puts vstarve near 0.25 V

* filter
* The gate leakage of the capacitor, 0.19 to 0.45 uA over corners, flows through rf, so rf
* is kept small enough that the step it leaves when the bypass opens settles in about 0.3 us.
* The header starves the ring by under 2%, which makes the ring a tenth as sensitive to
* vstarve and lets a pole near 0.65 MHz keep the bias noise under the ring's own.
Rf dio vstarve {6k*rfac}
Ncap vdd vstarve vdd vdd pmos_rvt l=20n nfin=4 m=175000 $ 700k fins, 35 to 49 pF, at most 50 pF at ff_cold
Nbypass dio bypass vstarve vss nmos_rvt l=20n nfin=4 m=48 $ ron far under 1/gm of ndio, so the 72 ns bypass charges the filter

* disable
Npu vstarve enable vdd vdd pmos_rvt l=40n nfin=4 m=8 $ header off within 8 to 28 ns over the corners

* wire load
Cw1 dio vss {cwire*cfac}
Cw2 ref vss {cwire*cfac}
Cw3 vstarve vss {cwire*cfac}
.ends bias
