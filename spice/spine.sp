* Clock spine
.subckt spine p0 p90 p180 p270 l0_0 l0_90 l0_180 l0_270 l1_0 l1_90 l1_180 l1_270 l2_0 l2_90 l2_180 l2_270 l3_0 l3_90 l3_180 l3_270 vddc vss

* Per phase, a root drives the bar of an H (two 20 fF branches). A root repeater at each end of the
* bar drives two 20 fF legs to the lane ends. Each branch is a pi of two halves.
* A bar end or lane end carries no wire load of its own, because its branch's far half is that
* net's wire. Each root's output wire load sits in the root.

* phase 0
Xroot_0 p0 t0 vddc vss root
Cbar_a0_near t0 vss {10f*cscale*wload}
Rbar_a0 t0 ea0 {100*rscale}
Cbar_a0_far ea0 vss {10f*cscale*wload}
Xrep_a0 ea0 ra0 vddc vss root
Cleg_0_0_near ra0 vss {10f*cscale*wload}
Rleg_0_0 ra0 l0_0 {100*rscale}
Cleg_0_0_far l0_0 vss {10f*cscale*wload}
Cleg_1_0_near ra0 vss {10f*cscale*wload}
Rleg_1_0 ra0 l1_0 {100*rscale}
Cleg_1_0_far l1_0 vss {10f*cscale*wload}
Cbar_b0_near t0 vss {10f*cscale*wload}
Rbar_b0 t0 eb0 {100*rscale}
Cbar_b0_far eb0 vss {10f*cscale*wload}
Xrep_b0 eb0 rb0 vddc vss root
Cleg_2_0_near rb0 vss {10f*cscale*wload}
Rleg_2_0 rb0 l2_0 {100*rscale}
Cleg_2_0_far l2_0 vss {10f*cscale*wload}
Cleg_3_0_near rb0 vss {10f*cscale*wload}
Rleg_3_0 rb0 l3_0 {100*rscale}
Cleg_3_0_far l3_0 vss {10f*cscale*wload}

* phase 90
Xroot_90 p90 t90 vddc vss root
Cbar_a90_near t90 vss {10f*cscale*wload}
Rbar_a90 t90 ea90 {100*rscale}
Cbar_a90_far ea90 vss {10f*cscale*wload}
Xrep_a90 ea90 ra90 vddc vss root
Cleg_0_90_near ra90 vss {10f*cscale*wload}
Rleg_0_90 ra90 l0_90 {100*rscale}
Cleg_0_90_far l0_90 vss {10f*cscale*wload}
Cleg_1_90_near ra90 vss {10f*cscale*wload}
Rleg_1_90 ra90 l1_90 {100*rscale}
Cleg_1_90_far l1_90 vss {10f*cscale*wload}
Cbar_b90_near t90 vss {10f*cscale*wload}
Rbar_b90 t90 eb90 {100*rscale}
Cbar_b90_far eb90 vss {10f*cscale*wload}
Xrep_b90 eb90 rb90 vddc vss root
Cleg_2_90_near rb90 vss {10f*cscale*wload}
Rleg_2_90 rb90 l2_90 {100*rscale}
Cleg_2_90_far l2_90 vss {10f*cscale*wload}
Cleg_3_90_near rb90 vss {10f*cscale*wload}
Rleg_3_90 rb90 l3_90 {100*rscale}
Cleg_3_90_far l3_90 vss {10f*cscale*wload}

* phase 180
Xroot_180 p180 t180 vddc vss root
Cbar_a180_near t180 vss {10f*cscale*wload}
Rbar_a180 t180 ea180 {100*rscale}
Cbar_a180_far ea180 vss {10f*cscale*wload}
Xrep_a180 ea180 ra180 vddc vss root
Cleg_0_180_near ra180 vss {10f*cscale*wload}
Rleg_0_180 ra180 l0_180 {100*rscale}
Cleg_0_180_far l0_180 vss {10f*cscale*wload}
Cleg_1_180_near ra180 vss {10f*cscale*wload}
Rleg_1_180 ra180 l1_180 {100*rscale}
Cleg_1_180_far l1_180 vss {10f*cscale*wload}
Cbar_b180_near t180 vss {10f*cscale*wload}
Rbar_b180 t180 eb180 {100*rscale}
Cbar_b180_far eb180 vss {10f*cscale*wload}
Xrep_b180 eb180 rb180 vddc vss root
Cleg_2_180_near rb180 vss {10f*cscale*wload}
Rleg_2_180 rb180 l2_180 {100*rscale}
Cleg_2_180_far l2_180 vss {10f*cscale*wload}
Cleg_3_180_near rb180 vss {10f*cscale*wload}
Rleg_3_180 rb180 l3_180 {100*rscale}
Cleg_3_180_far l3_180 vss {10f*cscale*wload}

* phase 270
Xroot_270 p270 t270 vddc vss root
Cbar_a270_near t270 vss {10f*cscale*wload}
Rbar_a270 t270 ea270 {100*rscale}
Cbar_a270_far ea270 vss {10f*cscale*wload}
Xrep_a270 ea270 ra270 vddc vss root
Cleg_0_270_near ra270 vss {10f*cscale*wload}
Rleg_0_270 ra270 l0_270 {100*rscale}
Cleg_0_270_far l0_270 vss {10f*cscale*wload}
Cleg_1_270_near ra270 vss {10f*cscale*wload}
Rleg_1_270 ra270 l1_270 {100*rscale}
Cleg_1_270_far l1_270 vss {10f*cscale*wload}
Cbar_b270_near t270 vss {10f*cscale*wload}
Rbar_b270 t270 eb270 {100*rscale}
Cbar_b270_far eb270 vss {10f*cscale*wload}
Xrep_b270 eb270 rb270 vddc vss root
Cleg_2_270_near rb270 vss {10f*cscale*wload}
Rleg_2_270 rb270 l2_270 {100*rscale}
Cleg_2_270_far l2_270 vss {10f*cscale*wload}
Cleg_3_270_near rb270 vss {10f*cscale*wload}
Rleg_3_270 rb270 l3_270 {100*rscale}
Cleg_3_270_far l3_270 vss {10f*cscale*wload}

.ends spine
