.lib "{{models}}" {{section}}
.include "cell.spice"
.temp {{temp}}
