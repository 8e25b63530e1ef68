* Logic drivers of the DCO's coarse and fine codes, on the logic's supply vddd
xdc0 d_coarse0 0 0 vddd vddd coarse0 sky130_fd_sc_hd__buf_2
xdc1 d_coarse1 0 0 vddd vddd coarse1 sky130_fd_sc_hd__buf_2
xdc2 d_coarse2 0 0 vddd vddd coarse2 sky130_fd_sc_hd__buf_2
xdc3 d_coarse3 0 0 vddd vddd coarse3 sky130_fd_sc_hd__buf_2
xdc4 d_coarse4 0 0 vddd vddd coarse4 sky130_fd_sc_hd__buf_2
xdc5 d_coarse5 0 0 vddd vddd coarse5 sky130_fd_sc_hd__buf_2
xdf0 d_fine0 0 0 vddd vddd fine0 sky130_fd_sc_hd__buf_2
xdf1 d_fine1 0 0 vddd vddd fine1 sky130_fd_sc_hd__buf_2
xdf2 d_fine2 0 0 vddd vddd fine2 sky130_fd_sc_hd__buf_2
xdf3 d_fine3 0 0 vddd vddd fine3 sky130_fd_sc_hd__buf_2
xdf4 d_fine4 0 0 vddd vddd fine4 sky130_fd_sc_hd__buf_2
xdf5 d_fine5 0 0 vddd vddd fine5 sky130_fd_sc_hd__buf_2
xdf6 d_fine6 0 0 vddd vddd fine6 sky130_fd_sc_hd__buf_2
xdf7 d_fine7 0 0 vddd vddd fine7 sky130_fd_sc_hd__buf_2
xdf8 d_fine8 0 0 vddd vddd fine8 sky130_fd_sc_hd__buf_2
xdf9 d_fine9 0 0 vddd vddd fine9 sky130_fd_sc_hd__buf_2
