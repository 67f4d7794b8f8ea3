kit = "ihp-sg13g2"
supply_v = 1.2
fs_mhz = 10.0
phases = = 5
bandwidth_khz = 500.0
min_gain_db = 9.0
max_current_ua = 500.0
