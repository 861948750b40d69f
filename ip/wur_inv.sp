.subckt wur_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends wur_inv
