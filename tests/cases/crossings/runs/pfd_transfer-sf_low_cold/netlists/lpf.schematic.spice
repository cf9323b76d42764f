* lpf
