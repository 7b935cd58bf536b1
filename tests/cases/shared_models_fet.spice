* Three FET subcircuits with binned cards inside, in the form of the kit's
* models_fet.spice; the values are made up for the test
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + mulu0 = sw_u0
+ delvto = {0.01*(0.15/l)}

.model nshort_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5
+ rsh = {swx_nrds} vth0 = 0.5
+ wint = {1E-8+sw_activecd}
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6
+ rsh = {swx_nrds} vth0 = 0.45
.ends

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w} swx_nrds = {361*nf/w+1489}
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}
.model phighvt_model.1 pmos level = 54 rsh = {swx_nrds} vth0 = -0.6
.ends

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
.model nlowvt_model.1 nmos level = 54 rsh = {500+0*w} vth0 = 0.4
.ends
