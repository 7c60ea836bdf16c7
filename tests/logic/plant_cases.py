"""Cases closed around the phase-domain plant."""
