* Loop of known return ratio gm (R1 || Ry) = 9.0909 at low frequency, for the loop-gain test
g1 x 0 y 0 1m
r1 x 0 10k
c1 x 0 10p
cf x y 1p
vi x y dc 0 ac 1
ii 0 y dc 0 ac 0
ry y 0 100k
cy y 0 5p
.control
set wr_singlescale
ac dec 5 1k 100meg
let vr = real(v(y))
let vi = imag(v(y))
let ir = real(i(vi))
let ii = imag(i(vi))
wrdata restore_loop_voltage.txt vr vi ir ii
alter vi acmag=0
alter ii acmag=1
ac dec 5 1k 100meg
let vr = real(v(y))
let vi = imag(v(y))
let ir = real(i(vi))
let ii = imag(i(vi))
wrdata restore_loop_current.txt vr vi ir ii
.endc
.end
