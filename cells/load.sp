* Baseband loads
.subckt load bbip bbin bbqp bbqn vsink vss
xrip bbip vss vss rsil w=1u l=246u
xrin bbin vss vss rsil w=1u l=246u
xrqp bbqp vss vss rsil w=1u l=246u
xrqn bbqn vss vss rsil w=1u l=246u
xsip bbip vsink ssip vss sg13_lv_nmos w=36u l=0.3u ng=3
xsin bbin vsink ssin vss sg13_lv_nmos w=36u l=0.3u ng=3
xsqp bbqp vsink ssqp vss sg13_lv_nmos w=36u l=0.3u ng=3
xsqn bbqn vsink ssqn vss sg13_lv_nmos w=36u l=0.3u ng=3
xrsip ssip vss vss rppd w=3u l=5.35u
xrsin ssin vss vss rppd w=3u l=5.35u
xrsqp ssqp vss vss rppd w=3u l=5.35u
xrsqn ssqn vss vss rppd w=3u l=5.35u
.ends load
