//! Rust declarations of ngspice 45's shared API (sharedspice.h), written by hand.
//!
//! Only the calls Utsig uses are declared. The library is opened at run time (libloading), from
//! $NGSPICE_LIBRARY_PATH or else the machine's libngspice.so, so the crate builds without it.

use std::ffi::{c_char, c_double, c_int, c_short, c_void};

/// `NG_BOOL` is C's bool when sharedspice.h is used from outside ngspice.
pub type NgBool = bool;

#[repr(C)]
pub struct NgComplex {
    pub cx_real: c_double,
    pub cx_imag: c_double,
}

/// `vector_info`: a vector of the current plot, as ngGet_Vec_Info returns it.
#[repr(C)]
pub struct VectorInfo {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut c_double,
    pub v_compdata: *mut NgComplex,
    pub v_length: c_int,
}

/// `vecvalues`: one vector's value at the newest point.
#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: c_double,
    pub cimag: c_double,
    pub is_scale: NgBool,
    pub is_complex: NgBool,
}

/// `vecvaluesall`: all vectors' values at the newest point.
#[repr(C)]
pub struct VecValuesAll {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut VecValues,
}

/// `vecinfo`.
#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: NgBool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

/// `vecinfoall`: the vectors of a plot, sent just before a simulation starts.
#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub type_: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut VecInfo,
}

/// SendChar: each line ngspice prints, prefixed "stdout " or "stderr ".
pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// SendStat: a status string ("tran: 45.2%") and its percentage.
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// ControlledExit: (exit status, immediate unload, quit requested, library id, user data).
pub type ControlledExit = unsafe extern "C" fn(c_int, NgBool, NgBool, c_int, *mut c_void) -> c_int;
/// SendData: the values of all vectors at each new point (count, library id, user data).
pub type SendData = unsafe extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
/// SendInitData: the vectors of the plot about to be computed.
pub type SendInitData = unsafe extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
/// BGThreadRunning: (true when the background thread is NOT running, library id, user data).
pub type BgThreadRunning = unsafe extern "C" fn(NgBool, c_int, *mut c_void) -> c_int;
pub type NgSpiceInit = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
pub type NgSpiceCommand = unsafe extern "C" fn(*mut c_char) -> c_int;
pub type NgSpiceCirc = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
pub type NgGetVecInfo = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;
pub type NgSpiceCurPlot = unsafe extern "C" fn() -> *mut c_char;
pub type NgSpiceAllVecs = unsafe extern "C" fn(*mut c_char) -> *mut *mut c_char;
