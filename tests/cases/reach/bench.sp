reach check case: names that hold, names that do not and names left out
* ----------------------------------------------------------------------------
* bench.sp    references into the core of the reach check's case
* ----------------------------------------------------------------------------
* xcore.xamp.g in a comment is not read

xcore  in     out    vdd    0      allband_core
cpad   xcore.bias 0  1p
chold  xcore.xamp.g  0  1f     $ xcore.nothere in a comment is not read
rtypo  xcore.nothere 0  1k
.control
op
print v(xcore.bias) @m.xcore.xamp.xm1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
