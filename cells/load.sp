* Baseband loads
.subckt load bbip bbin bbqp bbqn vss

* 1 kohm puts the outputs near 0.52 V at typical
* 1 um wide keeps the load's share of the I/Q gain mismatch small
xrip bbip vss vss rsil w=1u l=144u
xrin bbin vss vss rsil w=1u l=144u
xrqp bbqp vss vss rsil w=1u l=144u
xrqn bbqn vss vss rsil w=1u l=144u
.ends load
