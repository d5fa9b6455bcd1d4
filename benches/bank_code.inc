* a fixed bank code through the kit buffers that the logic drives it with
vb3 b3_in 0 {vddd*floor(code/8)}
vb2 b2_in 0 {vddd*(floor(code/4)-2*floor(code/8))}
vb1 b1_in 0 {vddd*(floor(code/2)-2*floor(code/4))}
vb0 b0_in 0 {vddd*(code-2*floor(code/2))}
vlow low_in 0 0
xbuf3 b3 b3_in vddd 0 sg13g2_buf_2
xbuf2 b2 b2_in vddd 0 sg13g2_buf_2
xbuf1 b1 b1_in vddd 0 sg13g2_buf_2
xbuf0 b0 b0_in vddd 0 sg13g2_buf_2
