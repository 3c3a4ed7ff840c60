# tap script written by agave from spec/template.toml
tapcell -distance 14.000 -tapcell_master $::env(TAP_CELL_NAME)
