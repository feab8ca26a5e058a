# adc_snr_db given as text

[inputs]
antenna_max_dbm = -28.0
saw_loss_db = 1.5
sensitivity_dbm = -112.55
adc_vpp = 1.0
reference_ohm = 50.0
adc_snr_db = "70 dB"
backoff_db = 6.0
supply_v = 1.5
centre_v = 0.75
load_ohm = 1000.0

# printed results, equations (2) to (7)
[paper]
p_in_max_dbm = -29.5
dynamic_range_db = 83.05
p_max_dbv = -9.0
p_max_dbm = 4.0
n_q_dbm = -66.0
g_max_db = 46.55
g_min_db = 27.5
dynamic_gain_db = 19.05
