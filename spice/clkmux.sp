.subckt clkmux vdd vss clk_dco ref sel_ref force_dco out

* dco leg request, dco_req = not (sel_ref and not close or en_ref)
Npq1 rq1 sel_ref vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Npq2 rq1 closeb vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Npq3 dco_req en_ref rq1 vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nnq1 dco_req sel_ref rq2 vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nnq2 rq2 closeb vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nnq3 dco_req en_ref vss vss nmos_rvt l=20n nfin=1 $ static control, minimum

* dco synchroniser, rising then falling edge
Nap1 aa dco_req vdd vdd pmos_rvt l=20n nfin=1 $ input stage, one dco half period to settle
Nap2 ax clk_dco aa vdd pmos_rvt l=20n nfin=1 $ input stage, one dco half period to settle
Nan1 ax dco_req vss vss nmos_rvt l=20n nfin=1 $ input stage, one dco half period to settle
Nap3 ay clk_dco vdd vdd pmos_rvt l=20n nfin=1 $ precharges ay well within the low phase at the top band
Nan2 ay ax ab vss nmos_rvt l=20n nfin=3 $ fast evaluation resolves the sample sooner
Nan3 ab clk_dco vss vss nmos_rvt l=20n nfin=3 $ fast evaluation resolves the sample sooner
Nap4 dco_s ay vdd vdd pmos_rvt l=20n nfin=2 $ dco_s and bx must settle within one high phase of the top band at ss_hot
Nan4 dco_s clk_dco ac vss nmos_rvt l=20n nfin=2 $ dco_s and bx must settle within one high phase of the top band at ss_hot
Nan5 ac ay vss vss nmos_rvt l=20n nfin=2 $ dco_s and bx must settle within one high phase of the top band at ss_hot
Nbp1 bx dco_s vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nbn2 bx clk_dco ba vss nmos_rvt l=20n nfin=2 $ dco_s and bx must settle within one high phase of the top band at ss_hot
Nbn1 ba dco_s vss vss nmos_rvt l=20n nfin=2 $ dco_s and bx must settle within one high phase of the top band at ss_hot
Nbn3 by clk_dco vss vss nmos_rvt l=20n nfin=1 $ predischarge within a half period
Nbp3 bb clk_dco vdd vdd pmos_rvt l=20n nfin=2 $ fast evaluation on the falling edge
Nbp2 by bx bb vdd pmos_rvt l=20n nfin=2 $ fast evaluation on the falling edge
Nbp4 bc clk_dco vdd vdd pmos_rvt l=20n nfin=2 $ en_dco settles well before the next rising edge
Nbp5 en_dco by bc vdd pmos_rvt l=20n nfin=2 $ en_dco settles well before the next rising edge
Nbn4 en_dco by vss vss nmos_rvt l=20n nfin=2 $ en_dco settles well before the next rising edge

* reference leg request, ref_req = sel_ref and not force_dco and not en_dco
Nmps selb sel_ref vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nmns selb sel_ref vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Npr1 rr1 selb vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Npr2 rr2 force_dco rr1 vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Npr3 ref_req en_dco rr2 vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Nnr1 ref_req selb vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Nnr2 ref_req force_dco vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Nnr3 ref_req en_dco vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum

* reference delay, ref to refd
* The synchroniser and the leg run on refd, and the close latch and its timer on ref. A reference
* edge that returns while force_dco closes the leg then reaches the leg about 100 ps later at
* ss_hot, after the close chain (about 50 ps) has shut it, and the same holds at every corner
* because both are chains of gates.
Nkp1 kp1 ref vdd vdd pmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkp2 kp2 ref kp1 vdd pmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkp3 k1 ref kp2 vdd pmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkn1 k1 ref kn1 vss nmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkn2 kn1 ref kn2 vss nmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkn3 kn2 ref vss vss nmos_rvt l=20n nfin=1 $ three in series, slow and light on ref
Nkp4 kp3 k1 vdd vdd pmos_rvt l=20n nfin=1 $ three in series
Nkp5 kp4 k1 kp3 vdd pmos_rvt l=20n nfin=1 $ three in series
Nkp6 k2 k1 kp4 vdd pmos_rvt l=20n nfin=1 $ three in series
Nkn4 k2 k1 kn3 vss nmos_rvt l=20n nfin=1 $ three in series
Nkn5 kn3 k1 kn4 vss nmos_rvt l=20n nfin=1 $ three in series
Nkn6 kn4 k1 vss vss nmos_rvt l=20n nfin=1 $ three in series
Nkp7 kp5 k2 vdd vdd pmos_rvt l=20n nfin=1 $ two in series, sharpens the edge
Nkp8 k3 k2 kp5 vdd pmos_rvt l=20n nfin=1 $ two in series, sharpens the edge
Nkn7 k3 k2 kn5 vss nmos_rvt l=20n nfin=1 $ two in series, sharpens the edge
Nkn8 kn5 k2 vss vss nmos_rvt l=20n nfin=1 $ two in series, sharpens the edge
Nkp9 refd k3 vdd vdd pmos_rvt l=20n nfin=2 $ fast edges for the tspc clocks
Nkn9 refd k3 vss vss nmos_rvt l=20n nfin=2 $ fast edges for the tspc clocks

* reference synchroniser, rising then falling edge
Ncp1 ca ref_req vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncp2 cx refd ca vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncn1 cx ref_req vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncp3 cy refd vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncn2 cy cx cb vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncn3 cb refd vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncp4 ref_s cy vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncn4 ref_s refd cc vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ncn5 cc cy vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndp1 dx ref_s vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndn2 dx refd da vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndn1 da ref_s vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndn3 dy refd vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndp3 db refd vdd vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndp2 dy dx db vdd pmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndp6 dd close vdd vdd pmos_rvt l=20n nfin=2 $ three in series, doubled
Ndp4 dc refd dd vdd pmos_rvt l=20n nfin=2 $ three in series, doubled
Ndp5 en_ref dy dc vdd pmos_rvt l=20n nfin=2 $ three in series, doubled
Ndn4 en_ref dy vss vss nmos_rvt l=20n nfin=1 $ reference domain, minimum
Ndn6 en_ref close vss vss nmos_rvt l=20n nfin=1 $ holds the leg shut while closed

* reference high for longer than about 2 ns
* The delay must stay above 1 ns at the fast corner, or a returning reference pulse could be cut short.
Ntp1 hold ref vdd vdd pmos_rvt l=20n nfin=1 $ recharges hold within the low phase
Ntn1 hold ref tr vss nmos_rvt l=20n nfin=1 $ on-resistance small against the resistor
Rt tr vss {1.2e6*rfac} $ sets the delay with ct
Ct hold vss {2f*cfac} $ large against the node's own 0.3 fF

* close latch, set by force_dco or a low sel_ref while ref is low or has been high long enough
* sel_ref takes part so that the reference leg is shut at power-up without a reference edge,
* because the reference synchroniser keeps whatever state the supply ramp left it in.
Nsp1 setc ref vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nsp2 setc hold vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nsn1 setc ref sx vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nsn2 sx hold vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nlp1 closeb force_dco lf vdd pmos_rvt l=20n nfin=2 $ releases once force_dco is low and sel_ref high
Nlp4 lf selb vdd vdd pmos_rvt l=20n nfin=2 $ releases once force_dco is low and sel_ref high
Nlp2 lu setc vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nlp3 closeb close lu vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nln1 closeb force_dco lm vss nmos_rvt l=20n nfin=2 $ sets faster than a reference edge reaches the output
Nln2 lm setc vss vss nmos_rvt l=20n nfin=2 $ sets faster than a reference edge reaches the output
Nln4 closeb selb lm vss nmos_rvt l=20n nfin=2 $ sets faster than a reference edge reaches the output
Nln3 lm close vss vss nmos_rvt l=20n nfin=1 $ holding only
Nmpc close closeb vdd vdd pmos_rvt l=20n nfin=1 $ feedback and three gates
Nmnc close closeb vss vss nmos_rvt l=20n nfin=1 $ feedback and three gates

* output gates, the dco on the low-jitter inputs
Ngp1 ndco clk_dco vdd vdd pmos_rvt l=20n nfin=2 $ matches the two-high nmos stack
Ngp2 ndco en_dco vdd vdd pmos_rvt l=20n nfin=1 $ holds ndco high when closed
Ngn1 ndco clk_dco gm1 vss nmos_rvt l=20n nfin=4 $ stack of two, doubled
Ngn2 gm1 en_dco vss vss nmos_rvt l=20n nfin=4 $ stack of two, doubled
Ngp3 nref refd vdd vdd pmos_rvt l=20n nfin=1 $ reference leg, slow edges are harmless
Ngp4 nref en_ref vdd vdd pmos_rvt l=20n nfin=1 $ reference leg, slow edges are harmless
Ngn3 nref refd gm2 vss nmos_rvt l=20n nfin=2 $ reference leg, slow edges are harmless
Ngn4 gm2 en_ref vss vss nmos_rvt l=20n nfin=2 $ reference leg, slow edges are harmless
Ngp5 out ndco vdd vdd pmos_rvt l=20n nfin=2 $ drives the output buffer
Ngp6 out nref vdd vdd pmos_rvt l=20n nfin=2 $ drives the output buffer in bypass
Ngn5 out ndco gm3 vss nmos_rvt l=20n nfin=4 $ stack of two, doubled
Ngn6 gm3 nref vss vss nmos_rvt l=20n nfin=4 $ stack of two, doubled

* wire load
Cw1 rq1 vss {cwire*cfac}
Cw2 rq2 vss {cwire*cfac}
Cw3 dco_req vss {cwire*cfac}
Cw4 aa vss {cwire*cfac}
Cw5 ax vss {cwire*cfac}
Cw6 ay vss {cwire*cfac}
Cw7 ab vss {cwire*cfac}
Cw8 dco_s vss {cwire*cfac}
Cw9 ac vss {cwire*cfac}
Cw10 bx vss {cwire*cfac}
Cw11 ba vss {cwire*cfac}
Cw12 by vss {cwire*cfac}
Cw13 bb vss {cwire*cfac}
Cw14 bc vss {cwire*cfac}
Cw15 en_dco vss {cwire*cfac}
Cw16 selb vss {cwire*cfac}
Cw17 rr1 vss {cwire*cfac}
Cw18 rr2 vss {cwire*cfac}
Cw19 ref_req vss {cwire*cfac}
Cw20 ca vss {cwire*cfac}
Cw21 cx vss {cwire*cfac}
Cw22 cy vss {cwire*cfac}
Cw23 cb vss {cwire*cfac}
Cw24 ref_s vss {cwire*cfac}
Cw25 cc vss {cwire*cfac}
Cw26 dx vss {cwire*cfac}
Cw27 da vss {cwire*cfac}
Cw28 dy vss {cwire*cfac}
Cw29 db vss {cwire*cfac}
Cw30 dd vss {cwire*cfac}
Cw31 dc vss {cwire*cfac}
Cw32 en_ref vss {cwire*cfac}
Cw33 hold vss {cwire*cfac}
Cw34 tr vss {cwire*cfac}
Cw35 setc vss {cwire*cfac}
Cw36 sx vss {cwire*cfac}
Cw37 closeb vss {cwire*cfac}
Cw38 lu vss {cwire*cfac}
Cw39 lm vss {cwire*cfac}
Cw40 close vss {cwire*cfac}
Cw41 ndco vss {cwire*cfac}
Cw42 gm1 vss {cwire*cfac}
Cw43 nref vss {cwire*cfac}
Cw44 gm2 vss {cwire*cfac}
Cw45 gm3 vss {cwire*cfac}
Cw46 lf vss {cwire*cfac}
Cw47 kp1 vss {cwire*cfac}
Cw48 kp2 vss {cwire*cfac}
Cw49 k1 vss {cwire*cfac}
Cw50 kn1 vss {cwire*cfac}
Cw51 kn2 vss {cwire*cfac}
Cw52 kp3 vss {cwire*cfac}
Cw53 kp4 vss {cwire*cfac}
Cw54 k2 vss {cwire*cfac}
Cw55 kn3 vss {cwire*cfac}
Cw56 kn4 vss {cwire*cfac}
Cw57 kp5 vss {cwire*cfac}
Cw58 k3 vss {cwire*cfac}
Cw59 kn5 vss {cwire*cfac}
Cw60 refd vss {cwire*cfac}
.ends clkmux
