* sp bench of the datasheet case: an input of signoff's report, read only for its sha256
.end
