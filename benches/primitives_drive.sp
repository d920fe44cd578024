* ecrow device test cells: saturation drain current against the kit's model of the same size

* Bias every device fully on with the whole supply across it
* Each test cell and each reference device has its own drain source, whose current is the measurement.
VHI hi 0 {vdd}
VLO lo 0 0
VDN dn 0 {vdd}
VDP dp 0 0

* ecrow_nfet_least
VX_nfet_least x_nfet_least dn 0
X_nfet_least x_nfet_least hi lo lo ecrow_nfet_least
VR_nfet_least r_nfet_least dn 0
XR_nfet_least r_nfet_least hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_nfet_f4
VX_nfet_f4 x_nfet_f4 dn 0
X_nfet_f4 x_nfet_f4 hi lo lo ecrow_nfet_f4
VR_nfet_f4 r_nfet_f4 dn 0
XR_nfet_f4 r_nfet_f4 hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 m=4
* ecrow_nfet_wide
VX_nfet_wide x_nfet_wide dn 0
X_nfet_wide x_nfet_wide hi lo lo ecrow_nfet_wide
VR_nfet_wide r_nfet_wide dn 0
XR_nfet_wide r_nfet_wide hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=1.0
* ecrow_pfet_least
VX_pfet_least x_pfet_least dp 0
X_pfet_least x_pfet_least lo hi hi ecrow_pfet_least
VR_pfet_least r_pfet_least dp 0
XR_pfet_least r_pfet_least lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_pfet_f4
VX_pfet_f4 x_pfet_f4 dp 0
X_pfet_f4 x_pfet_f4 lo hi hi ecrow_pfet_f4
VR_pfet_f4 r_pfet_f4 dp 0
XR_pfet_f4 r_pfet_f4 lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=4
* ecrow_pfet_wide
VX_pfet_wide x_pfet_wide dp 0
X_pfet_wide x_pfet_wide lo hi hi ecrow_pfet_wide
VR_pfet_wide r_pfet_wide dp 0
XR_pfet_wide r_pfet_wide lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=1.0
* ecrow_ptap
VX_ptap x_ptap dn 0
X_ptap x_ptap hi lo lo ecrow_ptap
VR_ptap r_ptap dn 0
XR_ptap r_ptap hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_ntap
VX_ntap x_ntap dp 0
X_ntap x_ntap lo hi hi ecrow_ntap
VR_ntap r_ntap dp 0
XR_ntap r_ntap lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_guard_ring
VX_guard_ring x_guard_ring dp 0
X_guard_ring x_guard_ring lo hi hi 0 ecrow_guard_ring
VR_guard_ring r_guard_ring dp 0
XR_guard_ring r_guard_ring lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_via_stack
VX_via_stack x_via_stack dn 0
X_via_stack x_via_stack hi lo lo ecrow_via_stack
VR_via_stack r_via_stack dn 0
XR_via_stack r_via_stack hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_ptap_array
VX_ptap_array x_ptap_array dn 0
X_ptap_array x_ptap_array hi lo lo ecrow_ptap_array
VR_ptap_array r_ptap_array dn 0
XR_ptap_array r_ptap_array hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_ntap_array
VX_ntap_array x_ntap_array dp 0
X_ntap_array x_ntap_array lo hi hi ecrow_ntap_array
VR_ntap_array r_ntap_array dp 0
XR_ntap_array r_ntap_array lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_guard_ring_array
VX_guard_ring_array x_guard_ring_array dp 0
X_guard_ring_array x_guard_ring_array lo hi hi ecrow_guard_ring_array
VR_guard_ring_array r_guard_ring_array dp 0
XR_guard_ring_array r_guard_ring_array lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_via_stack_array
VX_via_stack_array x_via_stack_array dn 0
X_via_stack_array x_via_stack_array hi lo lo ecrow_via_stack_array
VR_via_stack_array r_via_stack_array dn 0
XR_via_stack_array r_via_stack_array hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* ecrow_nfet_array, all six devices in parallel
VX_nfet_array x_nfet_array dn 0
X_nfet_array x_nfet_array hi lo x_nfet_array hi lo x_nfet_array hi lo x_nfet_array hi lo x_nfet_array hi lo x_nfet_array hi lo lo ecrow_nfet_array
VR_nfet_array r_nfet_array dn 0
XR_nfet_array r_nfet_array hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=6
* ecrow_pfet_array, all six devices in parallel
VX_pfet_array x_pfet_array dp 0
X_pfet_array x_pfet_array lo hi x_pfet_array lo hi x_pfet_array lo hi x_pfet_array lo hi x_pfet_array lo hi x_pfet_array lo hi hi ecrow_pfet_array
VR_pfet_array r_pfet_array dp 0
XR_pfet_array r_pfet_array lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=6

* Print each test cell's current as a fraction of its reference's
.control
op
let nfet_least = i(vx_nfet_least) / i(vr_nfet_least)
print nfet_least
let nfet_f4 = i(vx_nfet_f4) / i(vr_nfet_f4)
print nfet_f4
let nfet_wide = i(vx_nfet_wide) / i(vr_nfet_wide)
print nfet_wide
let pfet_least = i(vx_pfet_least) / i(vr_pfet_least)
print pfet_least
let pfet_f4 = i(vx_pfet_f4) / i(vr_pfet_f4)
print pfet_f4
let pfet_wide = i(vx_pfet_wide) / i(vr_pfet_wide)
print pfet_wide
let ptap = i(vx_ptap) / i(vr_ptap)
print ptap
let ntap = i(vx_ntap) / i(vr_ntap)
print ntap
let guard_ring = i(vx_guard_ring) / i(vr_guard_ring)
print guard_ring
let via_stack = i(vx_via_stack) / i(vr_via_stack)
print via_stack
let ptap_array = i(vx_ptap_array) / i(vr_ptap_array)
print ptap_array
let ntap_array = i(vx_ntap_array) / i(vr_ntap_array)
print ntap_array
let guard_ring_array = i(vx_guard_ring_array) / i(vr_guard_ring_array)
print guard_ring_array
let via_stack_array = i(vx_via_stack_array) / i(vr_via_stack_array)
print via_stack_array
let nfet_array = i(vx_nfet_array) / i(vr_nfet_array)
print nfet_array
let pfet_array = i(vx_pfet_array) / i(vr_pfet_array)
print pfet_array
.endc

.end
