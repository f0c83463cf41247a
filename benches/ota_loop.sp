OTA loop probe
vd d 0 {vdd}
xm1 d d 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
.control
set num_threads=1
op
print i(vd)
.endc
.end
