* supplies ramping together with the bank code, and fast held for the bias wait as calibration does; the
* deck brings its own reference
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vfast fast_in 0 pwl(0 0 100n {vddd} 900n {vddd} 900.2n 0)
vb3 b3_in 0 pwl(0 0 100n {vddd*floor(code/8)})
vb2 b2_in 0 pwl(0 0 100n {vddd*(floor(code/4)-2*floor(code/8))})
vb1 b1_in 0 pwl(0 0 100n {vddd*(floor(code/2)-2*floor(code/4))})
vb0 b0_in 0 pwl(0 0 100n {vddd*(code-2*floor(code/2))})
vlow low_in 0 0
xbuf3 b3 b3_in vddd 0 sg13g2_buf_2
xbuf2 b2 b2_in vddd 0 sg13g2_buf_2
xbuf1 b1 b1_in vddd 0 sg13g2_buf_2
xbuf0 b0 b0_in vddd 0 sg13g2_buf_2
xbuff fast fast_in vddd 0 sg13g2_buf_2
xbufc cal_en low_in vddd 0 sg13g2_buf_2
xbufs asleep low_in vddd 0 sg13g2_buf_2
