* signoff header for the ideal test cells, which use no device models
