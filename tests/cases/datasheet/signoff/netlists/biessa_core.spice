* biessa_core extracted by magic
