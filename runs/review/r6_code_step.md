vdd rail at ss_cold, gm_code 0 to 1 at 1.0 us: 0.9466 V to 0.9578 V (step 11.27 mV), overshoot 0.0% of the step, dip after the first quarter 1.3% of the step
