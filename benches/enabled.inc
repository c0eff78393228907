* enables held high
venable enables 0 {dvdd}
renbias enables en_bias 1k
renamp enables en_amp 1k
renctl enables en_ctl 1k
