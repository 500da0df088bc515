* oliphase band capacitor bank, one per ring node
.subckt bank node vss b0 b1 b2 b3

* binary caps, each switched to vss
C0 node m0 {7f*cap_scale}    ; 17% of the band-0 node load, one band step at the top
N0 m0 b0 vss vss nmos_rvt nfin=6 l=20n     ; fins scale with the cap, 7 ps RC in every bit
C1 node m1 {14f*cap_scale}
N1 m1 b1 vss vss nmos_rvt nfin=12 l=20n
C2 node m2 {28f*cap_scale}
N2 m2 b2 vss vss nmos_rvt nfin=24 l=20n
C3 node m3 {56f*cap_scale}
N3 m3 b3 vss vss nmos_rvt nfin=48 l=20n

* wire load
Cw0 m0 vss {cwire}
Cw1 m1 vss {cwire}
Cw2 m2 vss {cwire}
Cw3 m3 vss {cwire}
.ends bank
