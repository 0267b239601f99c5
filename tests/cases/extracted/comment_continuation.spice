* comment_continuation, a continuation line after a comment
.subckt comment_continuation A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4
* areas
+ as=0.1197 ps=1.41 w=0.42 l=0.15
.ends comment_continuation
