# ---------------------------------------------------------------------------
# harsh_mission.toml    harsh mission of architecture 5.4 for the planted faults
# ---------------------------------------------------------------------------

# The supply of 1.80 V and the temperature of -40 C come from the corner the faults run at,
# since neither is a mission key.

years       = 10
toggle_rate = 100e6      # Hz, alternately rising and falling
input_slew  = 1.5        # ns, 20 to 80 %
stress_load = "fo4"
samples     = 100
seed        = 20261219
