* Reference input buffer
.subckt refbuf ref_in ref vdd vss

* input stage
Nmp1 mid ref_in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins against a light load for a sharp edge from the slow input
Nmn1 mid ref_in vss vss nmos_lvt l=20n nfin=3 $ equal fins put the trip point near mid-supply
Cw_mid mid vss {0.15f*wire_scale}

* output stage
Nmp2 ref mid vdd vdd pmos_lvt l=20n nfin=2 $ drives the PFD clock gates and about 10 um of route
Nmn2 ref mid vss vss nmos_lvt l=20n nfin=2
.ends refbuf
