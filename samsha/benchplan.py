# shared by the bench generator and the bench post scripts, which import numpy and nothing more

FS_HZ = 10e6
PERIOD_NS = 1e9 / FS_HZ

# ph1 falls at 19.5 ns and every part of Cs is joined to CH1 from 16 ns on, so CH1 is read 0.1 ns before
# ph1 falls
SAMPLE_NS = 19.4

START_US = 1.0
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

# the start S is judged against a start of LONG_START_US: the reference and every bias line within
# S_LINE_BAND_MV of their values then, and the CH1 and output common modes within S_CM_BAND_MV
S_LINE_BAND_MV = 0.5
S_CM_BAND_MV = 2.0

# the short real-load bench runs its tone for LOAD_RECORD_US after start falls and reads the common mode and the
# current over the last LOAD_TAIL_US; the gain and distortion on the real load are the thd bench's
LOAD_TONE_HZ = 400e3
LOAD_RECORD_US = 1.0
LOAD_TAIL_US = 0.5

# the held transconductance is read over GM_RECORD_US of the settle tone from the fall of start, and the two
# starts are compared over TWOSTART_WINDOW_US from the fall of each
GM_RECORD_US = 2.0
TWOSTART_WINDOW_US = 2.0

# shaper: the output is read once a period, after ph5 has fallen, as in the exact charge model
SHAPER_READ_NS = 99.75
LOAD_STATIC_FF = 100.0
LOAD_SAMPLED_FF = 100.0

# long reference run: differential tones (Hz, mV of differential amplitude), each a whole bin of the record;
# 3 MHz is larger because the filter takes about 42 dB from it
LONG_TONES = ((50e3, 6.0), (100e3, 6.0), (200e3, 6.0), (300e3, 6.0), (350e3, 6.0), (400e3, 6.0), (450e3, 6.0),
              (500e3, 6.0), (550e3, 6.0), (600e3, 6.0), (650e3, 6.0), (700e3, 6.0), (1e6, 6.0), (1.5e6, 6.0),
              (2e6, 6.0), (3e6, 40.0))
LONG_LEAD_US = 3.0
LONG_RECORD_US = 20.0
# a 1 ns step read the attenuation at 3 MHz 0.064 dB apart from a 0.1 ns one, over the 0.05 dB that the
# convergence run allows, so the long run takes half of it
LONG_STEP_NS = STEP_NS / 2
LONG_FINE_STEP_NS = LONG_STEP_NS / 10

# settling bench: a drive current into CH1 while it stands alone, read from the third period on
SETTLE_DRIVE_UA = 6.0
SETTLE_DRIVE_HZ = 1.37e6
SETTLE_STOP_US = 0.6
SETTLE_STEP_NS = 0.02

# open-bit bench: the bus swings by the CH1 peak at full scale and jumps by the largest step between nodes
OPENBIT_SWING_V = 0.25
OPENBIT_JUMP_V = 0.1
OPENBIT_TONE_HZ = 100e3
OPENBIT_JUMP_PERIOD_NS = 20.0
OPENBIT_STOP_US = 20.0

# history injection bench: levels of the whole network from vdd/2, read over its last period
HISTORY_LEVELS_V = (-0.2, 0.0, 0.2)
HISTORY_STOP_US = 0.5

# cost bench: the loaded block with one tone, timed on one thread
COST_STOP_US = 3.0
