.param wfeed=18.6u wlow=2u
