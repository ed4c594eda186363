* AUCRO buffer bench: one aucro_buf between two mirrored ramps, loaded as a phase output
* bench parameters
.param rise_slope=2 fall_slope=2 cross=0.5 period=3.333n periods=4
.options num_threads=1

* ramps from 0.083 to 0.944 of the supply, slopes in V/ns
.param lo={0.083*vdd} hi={0.944*vdd}
.param trise={(hi-lo)/rise_slope*1n} tfall={(hi-lo)/fall_slope*1n}
.param above={(hi-cross*vdd)/(hi-lo)} below={(cross*vdd-lo)/(hi-lo)}
.param tfirst={period/2}

* supplies
* The flip-flop has its own source, so i(vsupply) is the buffer's alone.
vsupply vdd 0 {vdd}
vground vss 0 0
vload vddff 0 {vdd}

* The sources cross at cross*vdd at tfirst + n*period (output rising) and half
* a period later (output falling).
vinp srcp 0 pulse({lo} {hi} {tfirst-below*trise} {trise} {tfall} {period/2-above*(trise+tfall)} {period})
vinn srcn 0 pulse({hi} {lo} {tfirst-above*tfall} {tfall} {trise} {period/2-below*(trise+tfall)} {period})
rinp srcp inp 3k
cinp inp vss 15f
rinn srcn inn 3k
cinn inn vss 15f

xdut vdd vss inp inn phi aucro_buf_probed

* wire, clock pin and 20 fF as on every phase output
cwire phi vss 4f
rwire phi ph 8
xff ph vss vss vss vddff vddff q sky130_fd_sc_hd__dfxtp_1
cpin ph vss 20f

.tran 2p {tfirst+periods*period}

.control
save v(srcp) v(srcn) v(inp) v(inn) v(ph) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(srcp) v(srcn) v(inp) v(inn) v(ph) i(vsupply)
.endc
.end
