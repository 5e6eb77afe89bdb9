* Baseband pin loads

Rbip bbip 0 10k
Rbin bbin 0 10k
Rbqp bbqp 0 10k
Rbqn bbqn 0 10k
Cbip bbip 0 1p
Cbin bbin 0 1p
Cbqp bbqp 0 1p
Cbqn bbqn 0 1p
