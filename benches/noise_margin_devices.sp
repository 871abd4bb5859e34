Bitcell devices, square-law fit in saturation
xn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp dp gp vp vp sg13_lv_pmos w=1u l=0.13u ng=1
vdn dn 0 {vdd}
vgn gn 0 0
vp vp 0 {vdd}
vdp dp 0 0
vgp gp vp 0
.control
* |VGS| of 0.8 V and 1.1 V, drain at the far rail
dc vgn 0.8 1.1 0.3
let in = -i(vdn)
dc vgp -0.8 -1.1 -0.3
let ip = i(vdp)
let sn = (sqrt(dc1.in[1]) - sqrt(dc1.in[0])) / 0.3
let sp = (sqrt(ip[1]) - sqrt(ip[0])) / 0.3
let vtn = 0.8 - sqrt(dc1.in[0]) / sn
let vtp = 0.8 - sqrt(ip[0]) / sp
let kn_ua = 2e6 * sn * sn * 0.13
let kp_ua = 2e6 * sp * sp * 0.13
print vtn vtp kn_ua kp_ua
echo "devices_done = 1"
.endc
.end
