# shared by the bench generator and the bench post scripts, which import numpy and nothing more

FS_HZ = 10e6
PERIOD_NS = 1e9 / FS_HZ

# ph1 falls at 19.5 ns and every part of Cs is joined to CH1 from 16 ns on, so CH1 is read 0.1 ns before
# ph1 falls
SAMPLE_NS = 19.4

START_US = 1.5
STEP_NS = 1.0

# the start that the two-start bench compares with falls 19 periods of the settle tone after the short one,
# so that both fall at the same phase of the tone
LONG_START_US = START_US + 19.0

TONE_HZ = 100e3
TONE_MVPP = 200.0
SETTLE_TONE_HZ = 1e6
SETTLE_TONE_MVPP = 20.0

# the last whole tone period before the run ends is read
RECORD_START_US = START_US + 1.0
RECORD_US = 1e6 / TONE_HZ

# after start falls, the held transconductance is read in windows of one settle-tone period
SETTLE_WINDOW_US = 1.0
SETTLE_WINDOWS = 8
SETTLE_BAND_DB = 0.05

RAMP_US = 0.2
START_RECORD_US = 6.0

# the short real-load bench reads one period of its tone, after CH1 has followed the tone for LOAD_LEAD_US
LOAD_TONE_HZ = 200e3
LOAD_LEAD_US = 1.0
LOAD_RECORD_START_US = START_US + LOAD_LEAD_US
LOAD_RECORD_US = 1e6 / LOAD_TONE_HZ

# the held transconductance is read over GM_RECORD_US of the settle tone from the fall of start, and the two
# starts are compared over TWOSTART_WINDOW_US from the fall of each
GM_RECORD_US = 2.0
TWOSTART_WINDOW_US = 2.0
