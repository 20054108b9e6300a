* trim pins
vt0 t0_s 0 {vddd*(trimcode-2*floor(trimcode/2))}
rt0 t0_s trim0 1k
vt1 t1_s 0 {vddd*(floor(trimcode/2)-2*floor(trimcode/4))}
rt1 t1_s trim1 1k
vt2 t2_s 0 {vddd*floor(trimcode/4)}
rt2 t2_s trim2 1k
