* run at tt, 1.2 V, 27 C
* Cut from the run.sp of the offset bench, tt mismatch sample 1 (signoff run of commit 7fa2bf0)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1 method=gear reltol=1e-4 klu
