// ============================================================================
// ffi.rs    libngspice shared API, declared from sharedspice.h
// ============================================================================

#![allow(non_camel_case_types, dead_code)]

use std::os::raw::{c_char, c_int, c_short, c_void};

// ----------------------------------------------------------------------------
// Data structures
// ----------------------------------------------------------------------------

#[repr(C)]
pub struct ngcomplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

#[repr(C)]
pub struct vector_info {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut ngcomplex,
    pub v_length: c_int,
}

#[repr(C)]
pub struct vecvalues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct vecvaluesall {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut vecvalues,
}

#[repr(C)]
pub struct vecinfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: bool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

#[repr(C)]
pub struct vecinfoall {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub type_: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut vecinfo,
}

// ----------------------------------------------------------------------------
// Callbacks
// ----------------------------------------------------------------------------

pub type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = extern "C" fn(*mut vecvaluesall, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = extern "C" fn(*mut vecinfoall, c_int, *mut c_void) -> c_int;
pub type BGThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------

extern "C" {
    pub fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BGThreadRunning>,
        user_data: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngSpice_Circ(circarray: *mut *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(vecname: *mut c_char) -> *mut vector_info;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllVecs(plotname: *mut c_char) -> *mut *mut c_char;
}
