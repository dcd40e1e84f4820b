* out_driver
