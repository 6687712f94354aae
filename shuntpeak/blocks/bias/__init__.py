"""Shared bias cell (block 5): constant-gm reference for the LNA, squarer and integrator."""
