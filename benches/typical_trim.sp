* Trim codes of the typical part (rtrim 4, itrim 6), written by `make curvature`
* (ott_thermometer.write_curvature) with ott_thermometer/curvature.py. Do not edit by hand.
vrtrim0 rtrim0_source 0 0
rrtrim0 rtrim0_source rtrim0 1k
vrtrim1 rtrim1_source 0 0
rrtrim1 rtrim1_source rtrim1 1k
vrtrim2 rtrim2_source 0 1.2
rrtrim2 rtrim2_source rtrim2 1k
vitrim0 itrim0_source 0 0
ritrim0 itrim0_source itrim0 1k
vitrim1 itrim1_source 0 1.2
ritrim1 itrim1_source itrim1 1k
vitrim2 itrim2_source 0 1.2
ritrim2 itrim2_source itrim2 1k
vitrim3 itrim3_source 0 0
ritrim3 itrim3_source itrim3 1k
