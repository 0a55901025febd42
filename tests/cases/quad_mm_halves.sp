nfet_01v8_lvt halves of M1 with mismatch, conductance against the threshold shift
* Run at tt_mm, because the scatter comes from the mismatch section of the kit.
.option seed=21
.subckt half g
vd d 0 0.36
vs s 0 0.34
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=14
.ends half
vg g 0 1.45
x1 g half
x2 g half
x3 g half
x4 g half
x5 g half
x6 g half
x7 g half
x8 g half
x9 g half
x10 g half
x11 g half
x12 g half
x13 g half
x14 g half
x15 g half
x16 g half
x17 g half
x18 g half
x19 g half
x20 g half
x21 g half
x22 g half
x23 g half
x24 g half
x25 g half
x26 g half
x27 g half
x28 g half
x29 g half
x30 g half
x31 g half
x32 g half
x33 g half
x34 g half
x35 g half
x36 g half
x37 g half
x38 g half
x39 g half
x40 g half
x41 g half
x42 g half
x43 g half
x44 g half
x45 g half
x46 g half
x47 g half
x48 g half
x49 g half
x50 g half
x51 g half
x52 g half
x53 g half
x54 g half
x55 g half
x56 g half
x57 g half
x58 g half
x59 g half
x60 g half
x61 g half
x62 g half
x63 g half
x64 g half
x65 g half
x66 g half
x67 g half
x68 g half
x69 g half
x70 g half
x71 g half
x72 g half
x73 g half
x74 g half
x75 g half
x76 g half
x77 g half
x78 g half
x79 g half
x80 g half
x81 g half
x82 g half
x83 g half
x84 g half
x85 g half
x86 g half
x87 g half
x88 g half
x89 g half
x90 g half
x91 g half
x92 g half
x93 g half
x94 g half
x95 g half
x96 g half
x97 g half
x98 g half
x99 g half
x100 g half

.control
op
let count = 100
let shift = vector(count)
let g = vector(count)
let k = 0
while k < count
  let n = k + 1
  let shift[k] = @m.x{$&n}.xm.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let g[k] = -v.x{$&n}.vd#branch / 0.02
  let k = k + 1
end

* scatter, and the slope of the conductance against the threshold shift
let shift_dev = shift - mean(shift)
let g_dev = g - mean(g)
let shift_sigma_mv = sqrt(mean(shift_dev^2) * count / (count - 1)) * 1000
let g_sigma_pct = sqrt(mean(g_dev^2) * count / (count - 1)) / mean(g) * 100
let slope = mean(g_dev * shift_dev) / mean(shift_dev^2)
let vov_threshold_mv = -mean(g) / slope * 1000
print shift_sigma_mv g_sigma_pct vov_threshold_mv
.endc
.end
