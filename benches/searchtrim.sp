* murmix start-up search: the short ac trim that the search is judged against
.include fixture.sp
.include trim.sp
.end
