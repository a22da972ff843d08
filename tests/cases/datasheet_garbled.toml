name = "psat_2v4"
figure = "pa.pout_dbm"
min = 8 dBm
