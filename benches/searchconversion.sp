* murmix search: conversion of the 2.0 and 1.2 GHz tones at the code on the pins
.include fixture.sp
.include pinned.sp
.include tones.sp
.end
