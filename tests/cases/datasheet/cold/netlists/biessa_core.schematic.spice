* biessa_core
