"""Post scripts of the sign-off benches: each reads what its deck wrote in the run folder and prints figures."""
