Bitcell read currents and dummy, bitlines held at VDD/2
.param vbl = {vdd/2}

* STORED 0, PORT B ALONE
x0a bla0a blab0a rb0a rc0a wl0a wb0a wc0a VDD 0 weiro_bitcell
vbla0a bla0a 0 {vbl}
vblab0a blab0a 0 {vbl}
vrb0a rb0a 0 {vbl}
vrc0a rc0a 0 {vbl}
vwla0a wl0a 0 0
vwlb0a wb0a 0 {vdd}
vwlc0a wc0a 0 0

* STORED 0, PORTS A AND B
x0b bla0b blab0b rb0b rc0b wl0b wb0b wc0b VDD 0 weiro_bitcell
vbla0b bla0b 0 {vbl}
vblab0b blab0b 0 {vbl}
vrb0b rb0b 0 {vbl}
vrc0b rc0b 0 {vbl}
vwla0b wl0b 0 {vdd}
vwlb0b wb0b 0 {vdd}
vwlc0b wc0b 0 0

* STORED 1, PORT B ALONE
x1a bla1a blab1a rb1a rc1a wl1a wb1a wc1a VDD 0 weiro_bitcell
vbla1a bla1a 0 {vbl}
vblab1a blab1a 0 {vbl}
vrb1a rb1a 0 {vbl}
vrc1a rc1a 0 {vbl}
vwla1a wl1a 0 0
vwlb1a wb1a 0 {vdd}
vwlc1a wc1a 0 0

* STORED 1, PORTS A AND B
x1b bla1b blab1b rb1b rc1b wl1b wb1b wc1b VDD 0 weiro_bitcell
vbla1b bla1b 0 {vbl}
vblab1b blab1b 0 {vbl}
vrb1b rb1b 0 {vbl}
vrc1b rc1b 0 {vbl}
vwla1b wl1b 0 {vdd}
vwlb1b wb1b 0 {vdd}
vwlc1b wc1b 0 0

* DUMMY ON ITS REFERENCE LINE
xd ref dwl VDD 0 weiro_dummy
vref ref 0 {vbl}
vdwl dwl 0 {vdd}

vdd VDD 0 {vdd}

* The operating point's gmin stepping dropped the stored data at ss_cold, so the cells start
* from .ic and are read at the end of a short settling transient.
.ic v(x0a.Q)=0 v(x0a.QB)={vdd} v(x0b.Q)=0 v(x0b.QB)={vdd}
.ic v(x1a.Q)={vdd} v(x1a.QB)=0 v(x1b.Q)={vdd} v(x1b.QB)=0
.control
tran 10p 4n
let last = length(time) - 1
let i0_one_ua = -1e6 * i(vrb0a)[last]
let i0_two_ua = -1e6 * i(vrb0b)[last]
let i1_one_ua = 1e6 * i(vrb1a)[last]
let i1_two_ua = 1e6 * i(vrb1b)[last]
let idummy_ua = -1e6 * i(vref)[last]
let half_window_ua = (i0_two_ua + i1_one_ua) / 2
let centre_ua = (i0_two_ua - i1_one_ua) / 2
let dummy_error_pct = 100 * (idummy_ua - centre_ua) / half_window_ua
let q0_two_mv = 1000 * v(x0b.Q)[last]
let q1_two_mv = 1000 * v(x1b.Q)[last]
if v(x0a.Q)[last] < v(x0a.QB)[last] & v(x0b.Q)[last] < v(x0b.QB)[last] & v(x1a.Q)[last] > v(x1a.QB)[last] & v(x1b.Q)[last] > v(x1b.QB)[last]
  print i0_one_ua i0_two_ua i1_one_ua i1_two_ua idummy_ua half_window_ua centre_ua dummy_error_pct q0_two_mv q1_two_mv
else
  echo "cells lost their data"
end
.endc
.end
