* outbuf
