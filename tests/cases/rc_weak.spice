* vss__b and vss__c, joined by 0.01 Ohm, reach the rest of vss only through 1e12 Ohm.
.subckt cobring_core vrail vss
R0 vss vss__a 1
R1 vss__a vss__b 1e12
R2 vss__b vss__c 10m
.ends cobring_core
