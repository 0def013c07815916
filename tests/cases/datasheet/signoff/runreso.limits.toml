kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"

[[spec]]
name = "tm_mean"
figure = "tm.err_pct"
max = 2.0
unit = "%FS"
about = "test-mode |mean - fraction|, worst of three fractions"

[[spec]]
name = "typ_sndr"
figure = "typ.sndr_db"
min = 54
unit = "dB"
about = "SNDR of the typical record"
corners = ["tt"]
reason = "the record is too long for every corner"

[[spec]]
name = "quant_offset_upper"
figure = "quant_offset.upper_mv"
max = 12
unit = "mV"
about = "sigma of the upper threshold's offset"
samples = 30
statistic = "sigma"

[[spec]]
name = "sndr_model"
figure = "model.sndr_peak_db"
min = 58
unit = "dB"
about = "peak SNDR in 1 MHz; model"

[[spec]]
name = "ota1_pm"
figure = "ota1_loop.pm_dm_deg"
min = 60
unit = "deg"
about = "OTA1 differential loop phase margin"
