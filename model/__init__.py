"""leith-rail's output error and noise model, built from block simulations at one corner."""
