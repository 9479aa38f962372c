[[spec]]
name = "write_ability"
figure = "write.write_errors"
max = 0
samples = 3

[[spec]]
name = "sense_offset_positive"
figure = "sense.offset_high_mv"
max = 50
samples = 3

[[spec]]
name = "sense_offset_systematic"
figure = "sense.offset_mean_mv"
max = 50

[[spec]]
name = "read_snm"
figure = "snm.read_snm_mv"
min = 80
samples = 3
