* biessa_core, extracted
