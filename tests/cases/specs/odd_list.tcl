list unit nfet_rf tiler {cross_quad columns 8} ring
