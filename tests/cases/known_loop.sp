* known two-pole loop for the double-injection probe
* T(s) = a0 / ((1 + s/w1)(1 + s/w2)), with the second pole in the load beyond the probe
.param a0=1000 f1=10k f2=3meg rd=1
e1 n1 0 y 0 -1
r1 n1 n2 1k
c1 n2 0 {1/(2*3.14159265358979*f1*1k)}
e2 xd 0 n2 0 {a0}
rdrv xd x {rd}
vi y2 x dc 0 ac 0
ii 0 x dc 0 ac 0
r2 y2 y 1k
c2 y 0 {1/(2*3.14159265358979*f2*1k)}
.ac dec 200 1 1g
.control
set wr_singlescale
set wr_vecnames
alter @vi[acmag]=1
run
let tv = -v(x)/v(y2)
alter @vi[acmag]=0
alter @ii[acmag]=1
run
let ip = -i(vi)
let ti = -(ip - 1)/ip
let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata known.dat tv_re tv_im ti_re ti_im
.endc
.end
