* Threshold mismatch
* Every device draws its own threshold offset with sigma = 1.0 mV um / sqrt(fins x 70.5 nm x length).
* The offsets stay zero until a mismatch bench sets mismatch=1 (alterparam, then reset), and each
* draw follows the seed in the header, so a rerun repeats it.
.param mismatch=0
.func offset(fins, nm) {mismatch*agauss(0, 1.0e-3/sqrt(fins*0.0705*nm*1e-3), 1)}
