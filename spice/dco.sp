* dco: three-stage ring, starved through a pmos header, with thermometer capacitor banks

* coarse unit, a pmos capacitor whose bottom plate is switched to vdd when on
* An off unit's plate is tied to vss through about 6 kOhm. That is far above the reactance of the
* plate's own net at the band frequencies, so the plate still floats for the ring, but it settles
* within a few ns of a band step instead of drifting on a bleeder for tens of ns.
* units and nets let a loop bench fold units whose code is held into one instance
.subckt dco_coarse vdd vss code ring units=1 nets=1
Nbufn gate code vss vss nmos_rvt l=20n nfin=2 m={units} $ static, drives the plate switches
Nbufp gate code vdd vdd pmos_rvt l=20n nfin=2 m={units}
Nsw plate gate vdd vdd pmos_rvt l=20n nfin=4 m={26*units} $ ron small against the unit at the top band
Ntie plate gate vss vss nmos_rvt l=20n nfin=1 m={units}
Ncap plate ring plate vdd pmos_rvt l=20n nfin=4 m={320*units} $ one band, half the fine range
Cw1 gate vss {nets*cwire*cfac}
Cw2 plate vss {nets*cwire*cfac}
.ends dco_coarse

* fine unit, an nmos capacitor driven from its code line; an msb unit is one instance of 32
.subckt dco_fine vdd vss code ring units=1 nets=1
Nbufn plate code vss vss nmos_rvt l=20n nfin=2 m={units} $ static, keeps the line ripple small
Nbufp plate code vdd vdd pmos_rvt l=20n nfin=2 m={units}
Ncap plate ring plate vss nmos_rvt l=20n nfin=4 m={units} $ one lsb, about 8 fs of period on the full ring swing
Cw plate vss {nets*cwire*cfac}
.ends dco_fine

* tap, one ring node to a full-swing clock
* The feedback resistor holds the input's mean at the output's mean, which servoes the output
* duty to the gate's trip point over vdd whatever the ring's swing. A replica inverter biasing
* the input at its own trip point measured 52 to 54% at ff_cold, because the ring's waveform is
* not symmetric about its mean.
.subckt dco_tap vdd vss enable ring out
Cc ring sense {6f*cfac} $ ac coupling, keeps the ring's load near a plain inverter's
Rf out sense {100k*rfac} $ self-bias, slow against the lowest band
Np out sense vdd vdd pmos_rvt l=20n nfin=4 $ gate on the coupled ring
Nn out sense stack vss nmos_rvt l=20n nfin=8 $ stacked, twice the pmos
Npe out enable vdd vdd pmos_rvt l=20n nfin=4 $ clamps the output high while the bias is off
Nne stack enable vss vss nmos_rvt l=20n nfin=8 $ opens the pull-down with the clamp
Cw1 sense vss {cwire*cfac}
Cw2 stack vss {cwire*cfac}
.ends dco_tap

.subckt dco vdd vss enable vstarve coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20
+ coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 coarse31 coarse32
+ coarse33 coarse34 coarse35 coarse36 coarse37 coarse38 coarse39 coarse40 coarse41 coarse42 coarse43 coarse44
+ coarse45 coarse46 coarse47 coarse48 coarse49 coarse50 coarse51 coarse52 coarse53 coarse54 coarse55 coarse56
+ coarse57 coarse58 coarse59 coarse60 coarse61 coarse62 fine_lsb0 fine_lsb1 fine_lsb2 fine_lsb3 fine_lsb4 fine_lsb5
+ fine_lsb6 fine_lsb7 fine_lsb8 fine_lsb9 fine_lsb10 fine_lsb11 fine_lsb12 fine_lsb13 fine_lsb14 fine_lsb15 fine_lsb16 fine_lsb17
+ fine_lsb18 fine_lsb19 fine_lsb20 fine_lsb21 fine_lsb22 fine_lsb23 fine_lsb24 fine_lsb25 fine_lsb26 fine_lsb27 fine_lsb28 fine_lsb29
+ fine_lsb30 fine_msb0 fine_msb1 fine_msb2 fine_msb3 fine_msb4 fine_msb5 fine_msb6 fine_msb7 fine_msb8 fine_msb9 fine_msb10
+ fine_msb11 fine_msb12 fine_msb13 fine_msb14 fine_msb15 fine_msb16 fine_msb17 fine_msb18 fine_msb19 fine_msb20 fine_msb21 fine_msb22
+ fine_msb23 fine_msb24 fine_msb25 fine_msb26 fine_msb27 fine_msb28 fine_msb29 fine_msb30 prop0 prop1 prop2 prop3
+ prop4 prop5 osc_div osc_out osc_mon

* header
Nhead vring vstarve vdd vdd pmos_rvt l=40n nfin=4 m=4200 $ drops under 2% of vdd, so vstarve moves the period by 0.03%/mV

* ring
Nrn0 ring1 ring0 vss vss nmos_rvt l=20n nfin=4 m=86 $ keeps the bands of the starved ring, about 5.5 mW
Nrp0 ring1 ring0 vring vdd pmos_rvt l=20n nfin=4 m=158 $ same ratio as before, evens rise and fall
Nrn1 ring2 ring1 vss vss nmos_rvt l=20n nfin=4 m=86
Nrp1 ring2 ring1 vring vdd pmos_rvt l=20n nfin=4 m=158
Nrn2 ring0 ring2 vss vss nmos_rvt l=20n nfin=4 m=86
Nrp2 ring0 ring2 vring vdd pmos_rvt l=20n nfin=4 m=158

* fixed load
Nfix0 vdd ring0 vdd vdd pmos_rvt l=20n nfin=4 m=1450 $ sets the top band near 10.4 GHz at tt, 13.3 at ff_cold
Nfix1 vdd ring1 vdd vdd pmos_rvt l=20n nfin=4 m=1450
Nfix2 vdd ring2 vdd vdd pmos_rvt l=20n nfin=4 m=1450

* taps
Xtap0 vdd vss enable ring0 osc_div dco_tap
Xtap1 vdd vss enable ring1 osc_out dco_tap
Xtap2 vdd vss enable ring2 osc_mon dco_tap

* coarse bank, unit k on ring node k mod 3
Xcoarse0 vdd vss coarse0 ring0 dco_coarse
Xcoarse1 vdd vss coarse1 ring1 dco_coarse
Xcoarse2 vdd vss coarse2 ring2 dco_coarse
Xcoarse3 vdd vss coarse3 ring0 dco_coarse
Xcoarse4 vdd vss coarse4 ring1 dco_coarse
Xcoarse5 vdd vss coarse5 ring2 dco_coarse
Xcoarse6 vdd vss coarse6 ring0 dco_coarse
Xcoarse7 vdd vss coarse7 ring1 dco_coarse
Xcoarse8 vdd vss coarse8 ring2 dco_coarse
Xcoarse9 vdd vss coarse9 ring0 dco_coarse
Xcoarse10 vdd vss coarse10 ring1 dco_coarse
Xcoarse11 vdd vss coarse11 ring2 dco_coarse
Xcoarse12 vdd vss coarse12 ring0 dco_coarse
Xcoarse13 vdd vss coarse13 ring1 dco_coarse
Xcoarse14 vdd vss coarse14 ring2 dco_coarse
Xcoarse15 vdd vss coarse15 ring0 dco_coarse
Xcoarse16 vdd vss coarse16 ring1 dco_coarse
Xcoarse17 vdd vss coarse17 ring2 dco_coarse
Xcoarse18 vdd vss coarse18 ring0 dco_coarse
Xcoarse19 vdd vss coarse19 ring1 dco_coarse
Xcoarse20 vdd vss coarse20 ring2 dco_coarse
Xcoarse21 vdd vss coarse21 ring0 dco_coarse
Xcoarse22 vdd vss coarse22 ring1 dco_coarse
Xcoarse23 vdd vss coarse23 ring2 dco_coarse
Xcoarse24 vdd vss coarse24 ring0 dco_coarse
Xcoarse25 vdd vss coarse25 ring1 dco_coarse
Xcoarse26 vdd vss coarse26 ring2 dco_coarse
Xcoarse27 vdd vss coarse27 ring0 dco_coarse
Xcoarse28 vdd vss coarse28 ring1 dco_coarse
Xcoarse29 vdd vss coarse29 ring2 dco_coarse
Xcoarse30 vdd vss coarse30 ring0 dco_coarse
Xcoarse31 vdd vss coarse31 ring1 dco_coarse
Xcoarse32 vdd vss coarse32 ring2 dco_coarse
Xcoarse33 vdd vss coarse33 ring0 dco_coarse
Xcoarse34 vdd vss coarse34 ring1 dco_coarse
Xcoarse35 vdd vss coarse35 ring2 dco_coarse
Xcoarse36 vdd vss coarse36 ring0 dco_coarse
Xcoarse37 vdd vss coarse37 ring1 dco_coarse
Xcoarse38 vdd vss coarse38 ring2 dco_coarse
Xcoarse39 vdd vss coarse39 ring0 dco_coarse
Xcoarse40 vdd vss coarse40 ring1 dco_coarse
Xcoarse41 vdd vss coarse41 ring2 dco_coarse
Xcoarse42 vdd vss coarse42 ring0 dco_coarse
Xcoarse43 vdd vss coarse43 ring1 dco_coarse
Xcoarse44 vdd vss coarse44 ring2 dco_coarse
Xcoarse45 vdd vss coarse45 ring0 dco_coarse
Xcoarse46 vdd vss coarse46 ring1 dco_coarse
Xcoarse47 vdd vss coarse47 ring2 dco_coarse
Xcoarse48 vdd vss coarse48 ring0 dco_coarse
Xcoarse49 vdd vss coarse49 ring1 dco_coarse
Xcoarse50 vdd vss coarse50 ring2 dco_coarse
Xcoarse51 vdd vss coarse51 ring0 dco_coarse
Xcoarse52 vdd vss coarse52 ring1 dco_coarse
Xcoarse53 vdd vss coarse53 ring2 dco_coarse
Xcoarse54 vdd vss coarse54 ring0 dco_coarse
Xcoarse55 vdd vss coarse55 ring1 dco_coarse
Xcoarse56 vdd vss coarse56 ring2 dco_coarse
Xcoarse57 vdd vss coarse57 ring0 dco_coarse
Xcoarse58 vdd vss coarse58 ring1 dco_coarse
Xcoarse59 vdd vss coarse59 ring2 dco_coarse
Xcoarse60 vdd vss coarse60 ring0 dco_coarse
Xcoarse61 vdd vss coarse61 ring1 dco_coarse
Xcoarse62 vdd vss coarse62 ring2 dco_coarse

* fine lsb bank, unit k on ring node k mod 3
Xlsb0 vdd vss fine_lsb0 ring0 dco_fine
Xlsb1 vdd vss fine_lsb1 ring1 dco_fine
Xlsb2 vdd vss fine_lsb2 ring2 dco_fine
Xlsb3 vdd vss fine_lsb3 ring0 dco_fine
Xlsb4 vdd vss fine_lsb4 ring1 dco_fine
Xlsb5 vdd vss fine_lsb5 ring2 dco_fine
Xlsb6 vdd vss fine_lsb6 ring0 dco_fine
Xlsb7 vdd vss fine_lsb7 ring1 dco_fine
Xlsb8 vdd vss fine_lsb8 ring2 dco_fine
Xlsb9 vdd vss fine_lsb9 ring0 dco_fine
Xlsb10 vdd vss fine_lsb10 ring1 dco_fine
Xlsb11 vdd vss fine_lsb11 ring2 dco_fine
Xlsb12 vdd vss fine_lsb12 ring0 dco_fine
Xlsb13 vdd vss fine_lsb13 ring1 dco_fine
Xlsb14 vdd vss fine_lsb14 ring2 dco_fine
Xlsb15 vdd vss fine_lsb15 ring0 dco_fine
Xlsb16 vdd vss fine_lsb16 ring1 dco_fine
Xlsb17 vdd vss fine_lsb17 ring2 dco_fine
Xlsb18 vdd vss fine_lsb18 ring0 dco_fine
Xlsb19 vdd vss fine_lsb19 ring1 dco_fine
Xlsb20 vdd vss fine_lsb20 ring2 dco_fine
Xlsb21 vdd vss fine_lsb21 ring0 dco_fine
Xlsb22 vdd vss fine_lsb22 ring1 dco_fine
Xlsb23 vdd vss fine_lsb23 ring2 dco_fine
Xlsb24 vdd vss fine_lsb24 ring0 dco_fine
Xlsb25 vdd vss fine_lsb25 ring1 dco_fine
Xlsb26 vdd vss fine_lsb26 ring2 dco_fine
Xlsb27 vdd vss fine_lsb27 ring0 dco_fine
Xlsb28 vdd vss fine_lsb28 ring1 dco_fine
Xlsb29 vdd vss fine_lsb29 ring2 dco_fine
Xlsb30 vdd vss fine_lsb30 ring0 dco_fine

* fine msb bank, unit k on ring node k+1 mod 3
Xmsb0 vdd vss fine_msb0 ring1 dco_fine units=32 $ exactly 32 lsb units
Xmsb1 vdd vss fine_msb1 ring2 dco_fine units=32
Xmsb2 vdd vss fine_msb2 ring0 dco_fine units=32
Xmsb3 vdd vss fine_msb3 ring1 dco_fine units=32
Xmsb4 vdd vss fine_msb4 ring2 dco_fine units=32
Xmsb5 vdd vss fine_msb5 ring0 dco_fine units=32
Xmsb6 vdd vss fine_msb6 ring1 dco_fine units=32
Xmsb7 vdd vss fine_msb7 ring2 dco_fine units=32
Xmsb8 vdd vss fine_msb8 ring0 dco_fine units=32
Xmsb9 vdd vss fine_msb9 ring1 dco_fine units=32
Xmsb10 vdd vss fine_msb10 ring2 dco_fine units=32
Xmsb11 vdd vss fine_msb11 ring0 dco_fine units=32
Xmsb12 vdd vss fine_msb12 ring1 dco_fine units=32
Xmsb13 vdd vss fine_msb13 ring2 dco_fine units=32
Xmsb14 vdd vss fine_msb14 ring0 dco_fine units=32
Xmsb15 vdd vss fine_msb15 ring1 dco_fine units=32
Xmsb16 vdd vss fine_msb16 ring2 dco_fine units=32
Xmsb17 vdd vss fine_msb17 ring0 dco_fine units=32
Xmsb18 vdd vss fine_msb18 ring1 dco_fine units=32
Xmsb19 vdd vss fine_msb19 ring2 dco_fine units=32
Xmsb20 vdd vss fine_msb20 ring0 dco_fine units=32
Xmsb21 vdd vss fine_msb21 ring1 dco_fine units=32
Xmsb22 vdd vss fine_msb22 ring2 dco_fine units=32
Xmsb23 vdd vss fine_msb23 ring0 dco_fine units=32
Xmsb24 vdd vss fine_msb24 ring1 dco_fine units=32
Xmsb25 vdd vss fine_msb25 ring2 dco_fine units=32
Xmsb26 vdd vss fine_msb26 ring0 dco_fine units=32
Xmsb27 vdd vss fine_msb27 ring1 dco_fine units=32
Xmsb28 vdd vss fine_msb28 ring2 dco_fine units=32
Xmsb29 vdd vss fine_msb29 ring0 dco_fine units=32
Xmsb30 vdd vss fine_msb30 ring1 dco_fine units=32

* proportional bank, lsb units, unit k on ring node k+2 mod 3
Xprop0 vdd vss prop0 ring2 dco_fine
Xprop1 vdd vss prop1 ring0 dco_fine
Xprop2 vdd vss prop2 ring1 dco_fine
Xprop3 vdd vss prop3 ring2 dco_fine
Xprop4 vdd vss prop4 ring0 dco_fine
Xprop5 vdd vss prop5 ring1 dco_fine

* wire load
Cw1 vring vss {cwire*cfac}
Cw2 ring0 vss {cwire*cfac}
Cw3 ring1 vss {cwire*cfac}
Cw4 ring2 vss {cwire*cfac}
.ends dco
