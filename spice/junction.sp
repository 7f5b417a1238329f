* Junction areas and perimeters of every device (asej, adej, psej, pdej)
*
* From the kit's design rule manual: fin pitch 27 nm (FIN.S.1), and an active region as wide as its
* fins, in steps of 27 nm (ACTIVE.W.2); gate pitch 54 nm (GATE.S.1) and gate width 20 nm (GATE.W.1),
* so a source or drain region between two gates is 54 - 20 = 34 nm long.
* Each device is one finger, as wide as its fins: a region is fins x 27 nm wide and 34 nm long, and
* its two long edges lie under gates (its own, and the next device's or the dummy gate where the
* diffusion breaks, as at the kit's cell edges), so its junction perimeter is its two short edges,
* 2 x 34 nm, whatever its width.
* A region that two devices share (the inner node of a stack, a net that joins the channels of
* exactly two devices and nothing but wire loads) is split between them: each takes half a region of
* its own width and one short edge. Every other source or drain is a region of its own.
* The kit's model cards set no junction parameters, so the model's own defaults apply to them.
.func ajend(fins) {fins*27e-9*34e-9}
.func ajshare(fins) {fins*27e-9*34e-9/2}
.param pjend=68e-9
.param pjshare=34e-9
