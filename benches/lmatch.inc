.subckt wur_lmatch rf_src rf_in lind=140n cpad=0.2p

* SERIES INDUCTOR
* 140 nH resonates with cpad and the 40 fF that wur_detector presents at rf_in at 868 MHz
lm rf_src ls {lind}
rm ls rf_in {5.4538e9*lind/15}   ; omega L / Q for Q 15 at 868 MHz

* PAD
cpad rf_in 0 {cpad}              ; bond pad and ESD estimate, a plain capacitor as it is off-core

.ends wur_lmatch
