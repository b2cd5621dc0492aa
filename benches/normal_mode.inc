* mode lines held low through DVDD buffers: normal operation
vmode mode_in 0 0
rmode mode_in mode 1k
xbuf_iq iq_mode mode dvdd 0 sg13g2_buf_1
xbuf_ptat ptat_mode mode dvdd 0 sg13g2_buf_1
