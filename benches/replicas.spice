* Probe replicas for the benches that read devices of extracted blocks, whose
* devices are renumbered. Each replica sees the voltages of its device's nodes
* through controlled sources and loads nothing.
.subckt replica_nlvt d g s w=1 l=0.15 nf=1 mult=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
xm dd gg ss 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends

.subckt replica_n d g s w=1 l=0.15 nf=1 mult=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
xm dd gg ss 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends

.subckt replica_p d g s b w=1 l=0.15 nf=1 mult=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends

.subckt replica_plvt d g s b w=1 l=0.15 nf=1 mult=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends
