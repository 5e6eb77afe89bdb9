* EN and trim drivers
* the deck supplies Ven at node ens; the trim bits follow the param code
Ren ens en 100
Vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Rt0 t0s t0 100
Rt1 t1s t1 100
Rt2 t2s t2 100
Rt3 t3s t3 100
