* Written by scripts/tar_frames.py --output benches/lib/tar_demo_frames.sp 2u:0x0013 5u:0x000d:15 8u:0xab4d
vsclk sclk_drive 0 pwl(
+ 0p 0 2050000p 0 2051000p {vccd} 2100000p {vccd} 2101000p 0 2150000p 0 2151000p {vccd} 2200000p {vccd}
+ 2201000p 0 2250000p 0 2251000p {vccd} 2300000p {vccd} 2301000p 0 2350000p 0 2351000p {vccd} 2400000p {vccd}
+ 2401000p 0 2450000p 0 2451000p {vccd} 2500000p {vccd} 2501000p 0 2550000p 0 2551000p {vccd} 2600000p {vccd}
+ 2601000p 0 2650000p 0 2651000p {vccd} 2700000p {vccd} 2701000p 0 2750000p 0 2751000p {vccd} 2800000p {vccd}
+ 2801000p 0 2850000p 0 2851000p {vccd} 2900000p {vccd} 2901000p 0 2950000p 0 2951000p {vccd} 3000000p {vccd}
+ 3001000p 0 3050000p 0 3051000p {vccd} 3100000p {vccd} 3101000p 0 3150000p 0 3151000p {vccd} 3200000p {vccd}
+ 3201000p 0 3250000p 0 3251000p {vccd} 3300000p {vccd} 3301000p 0 3350000p 0 3351000p {vccd} 3400000p {vccd}
+ 3401000p 0 3450000p 0 3451000p {vccd} 3500000p {vccd} 3501000p 0 3550000p 0 3551000p {vccd} 3600000p {vccd}
+ 3601000p 0 3650000p 0 3651000p {vccd} 3700000p {vccd} 3701000p 0 5050000p 0 5051000p {vccd} 5100000p {vccd}
+ 5101000p 0 5150000p 0 5151000p {vccd} 5200000p {vccd} 5201000p 0 5250000p 0 5251000p {vccd} 5300000p {vccd}
+ 5301000p 0 5350000p 0 5351000p {vccd} 5400000p {vccd} 5401000p 0 5450000p 0 5451000p {vccd} 5500000p {vccd}
+ 5501000p 0 5550000p 0 5551000p {vccd} 5600000p {vccd} 5601000p 0 5650000p 0 5651000p {vccd} 5700000p {vccd}
+ 5701000p 0 5750000p 0 5751000p {vccd} 5800000p {vccd} 5801000p 0 5850000p 0 5851000p {vccd} 5900000p {vccd}
+ 5901000p 0 5950000p 0 5951000p {vccd} 6000000p {vccd} 6001000p 0 6050000p 0 6051000p {vccd} 6100000p {vccd}
+ 6101000p 0 6150000p 0 6151000p {vccd} 6200000p {vccd} 6201000p 0 6250000p 0 6251000p {vccd} 6300000p {vccd}
+ 6301000p 0 6350000p 0 6351000p {vccd} 6400000p {vccd} 6401000p 0 6450000p 0 6451000p {vccd} 6500000p {vccd}
+ 6501000p 0 6550000p 0 6551000p {vccd} 6600000p {vccd} 6601000p 0 8050000p 0 8051000p {vccd} 8100000p {vccd}
+ 8101000p 0 8150000p 0 8151000p {vccd} 8200000p {vccd} 8201000p 0 8250000p 0 8251000p {vccd} 8300000p {vccd}
+ 8301000p 0 8350000p 0 8351000p {vccd} 8400000p {vccd} 8401000p 0 8450000p 0 8451000p {vccd} 8500000p {vccd}
+ 8501000p 0 8550000p 0 8551000p {vccd} 8600000p {vccd} 8601000p 0 8650000p 0 8651000p {vccd} 8700000p {vccd}
+ 8701000p 0 8750000p 0 8751000p {vccd} 8800000p {vccd} 8801000p 0 8850000p 0 8851000p {vccd} 8900000p {vccd}
+ 8901000p 0 8950000p 0 8951000p {vccd} 9000000p {vccd} 9001000p 0 9050000p 0 9051000p {vccd} 9100000p {vccd}
+ 9101000p 0 9150000p 0 9151000p {vccd} 9200000p {vccd} 9201000p 0 9250000p 0 9251000p {vccd} 9300000p {vccd}
+ 9301000p 0 9350000p 0 9351000p {vccd} 9400000p {vccd} 9401000p 0 9450000p 0 9451000p {vccd} 9500000p {vccd}
+ 9501000p 0 9550000p 0 9551000p {vccd} 9600000p {vccd} 9601000p 0 9650000p 0 9651000p {vccd} 9700000p {vccd}
+ 9701000p 0)
rsclk sclk_drive sclk 1k
vsdi sdi_drive 0 pwl(
+ 0p 0 3100000p 0 3101000p {vccd} 3200000p {vccd} 3201000p 0 3400000p 0 3401000p {vccd} 3600000p {vccd}
+ 3601000p 0 6100000p 0 6101000p {vccd} 6300000p {vccd} 6301000p 0 6400000p 0 6401000p {vccd} 6500000p {vccd}
+ 6501000p 0 8000000p 0 8001000p {vccd} 8100000p {vccd} 8101000p 0 8200000p 0 8201000p {vccd} 8300000p {vccd}
+ 8301000p 0 8400000p 0 8401000p {vccd} 8500000p {vccd} 8501000p 0 8600000p 0 8601000p {vccd} 8800000p {vccd}
+ 8801000p 0 8900000p 0 8901000p {vccd} 9000000p {vccd} 9001000p 0 9200000p 0 9201000p {vccd} 9400000p {vccd}
+ 9401000p 0 9500000p 0 9501000p {vccd} 9600000p {vccd} 9601000p 0)
rsdi sdi_drive sdi 1k
vsen sen_drive 0 pwl(
+ 0p 0 2000000p 0 2001000p {vccd} 3600000p {vccd} 3601000p 0 5000000p 0 5001000p {vccd} 6500000p {vccd}
+ 6501000p 0 8000000p 0 8001000p {vccd} 9600000p {vccd} 9601000p 0)
rsen sen_drive sen 1k
vrst_n rst_n_drive 0 pwl(
+ 0p 0 1000000p 0 1001000p {vccd})
rrst_n rst_n_drive rst_n 1k
.param tar_frames_end=9800000p
