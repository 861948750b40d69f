trim-step overshoot reading against stage outputs of known step and peak

* STAGE OUTPUTS
* stage 1 steps +10 mV at 14 us after a -2 mV feedthrough spike, peaks 0.5 mV beyond (5%);
* stage 2 steps -100 mV and peaks 3 mV beyond (3%); signs and shares are swapped by parameter
.param sign1=1 sign2=-1 peak1=0.5m peak2=3m
vo1p o1p 0 pwl(0 0 14u 0 14.01u {-sign1*2m} 14.05u {sign1*5m} 14.3u {sign1*(10m+peak1)} 14.8u {sign1*10m} 16u {sign1*10m})
vo1n o1n 0 0
vo2p o2p 0 0.2
vo2n o2n 0 pwl(0 0.2 14u 0.2 14.4u {0.2-sign2*(100m+peak2)} 15u {0.2-sign2*100m} 16u {0.2-sign2*100m})

.control
tran 10n 16u
set step1_p = o1p
set step1_n = o1n
set step2_p = o2p
set step2_n = o2n
.endc
.include $ROOT/benches/trim_overshoot.inc

.end
