"""rakmono, a 10-bit segment-following current DAC on SKY130."""
