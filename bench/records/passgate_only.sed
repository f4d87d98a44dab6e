# mismatch off on every MOS device but the pass-gates MP1 and MP2 of each sense_amp
/^X.* sg13_lv_[np]mos /{
  /^XMP[12] /!s/$/ mm_ok=0/
}
