* Baseband loads
.subckt load bbip bbin bbqp bbqn vss

* 1.1 kohm puts the outputs near 0.45 V at every corner
* rppd rather than rsil holds the output DC within a few percent from -20 to
* 85 C, so the load can be sized for ss_hot without losing gain cold.
xrip bbip vss vss rppd w=4u l=16.8u
xrin bbin vss vss rppd w=4u l=16.8u
xrqp bbqp vss vss rppd w=4u l=16.8u
xrqn bbqn vss vss rppd w=4u l=16.8u
.ends load
