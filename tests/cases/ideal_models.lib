* no device models: the ideal sampler and the capacitor are built from ideal elements
.lib ideal
.param ideal_models_loaded=1
.endl ideal
