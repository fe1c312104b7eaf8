* murmix conversion: 2.0 GHz and 1.2 GHz tones at -30 dBm, lo 1.6 GHz
.include fixture.sp
.include trim.sp
.include tones.sp
.end
