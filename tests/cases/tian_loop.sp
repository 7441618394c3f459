tian probe on a known loop
* T(s) = 100 / ((1 + s/2pi*1k) (1 + s/2pi*1M)), negative feedback, probe + side on the driver
Ein n1 0 0 y 100
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.155p
Edrv xd 0 n4 0 1
Rdrv xd x 100
vtian x y dc 0
Rload y 0 1meg
Itian 0 x dc 0 ac 0
.control
set num_threads=1
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 50 10 100meg
let vx1 = v(x)
let ii1 = i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 10 100meg
let vx2 = v(x)
let ii2 = i(vtian)
let vx1 = ac1.vx1
let ii1 = ac1.ii1
wrdata loopgain.dat vx1 ii1 vx2 ii2
.endc
.end
