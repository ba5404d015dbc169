# ==============================================================================
# garbled.py  module cut off inside a call
# ==============================================================================

from import_garbled import sound

value = sound.gain(1.0
