# track script written by agave from spec/template.toml
make_tracks li1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370
make_tracks met1 -x_offset 0.185 -x_pitch 0.370 -y_offset 0.185 -y_pitch 0.370
make_tracks met2 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.230 -y_pitch 0.460
make_tracks met3 -x_offset 0.340 -x_pitch 0.680 -y_offset 0.340 -y_pitch 0.680
make_tracks met4 -x_offset 0.460 -x_pitch 0.920 -y_offset 0.460 -y_pitch 0.920
make_tracks met5 -x_offset 1.700 -x_pitch 3.400 -y_offset 1.700 -y_pitch 3.400
