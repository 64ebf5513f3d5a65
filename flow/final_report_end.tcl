# The stock final report saves its images after this hook. Nothing reads them,
# so we end the report here, once the odb and the SPEF are written.
exit
