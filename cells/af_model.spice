.subckt af_model WP CH r=1e9
roxide WP CH {r}
.ends af_model
