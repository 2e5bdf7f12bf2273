# Charge pump calibration switches did not conduct at vmid

In the tt run of `benches/charge_pump.sp`, calibration left vctrl at 0.42 V instead of 1.25 V. The vmid select and preset switches were hv pmos with their wells on avdd, so at 1.25 V the body effect raised the threshold until they barely conducted. Both switches are now hv nmos driven by a 2.5 V calibration level from an avdd inverter.
