* Baseband loads
.subckt load bbip bbin bbqp bbqn vss

* 1 kohm sets 0.55 V at the output branch's 0.55 mA
* 1 um wide keeps the load's share of the I/Q gain mismatch small
xrip bbip vss vss rsil w=1u l=144u
xrin bbin vss vss rsil w=1u l=144u
xrqp bbqp vss vss rsil w=1u l=144u
xrqn bbqn vss vss rsil w=1u l=144u
.ends load
